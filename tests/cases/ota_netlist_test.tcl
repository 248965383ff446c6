# OTA schematics: ota/ota.sch netlists in both modes (simulation and LVS), no ideal element
# inside the OTA subckts, and the netlisted devices checked against two sources that do not
# come from the netlists:
#  - the design ota/draw.tcl draws (read with draw::dry 1: its table of every device's model,
#    W, L, nf, m per sheet and the sheets' instances, nothing written): the LVS netlist holds
#    exactly those devices, dummies included, and the simulation netlist the same less the
#    tied-off dummies, which lib/xschem.tcl leaves out of simulation netlists; every count
#    below is derived from that table and from ota/match.tcl's dummies;
#  - the gm cells' W/L that ota/hand.tcl computes from the kit's square-law parameters
#    (run/ota/hand/hand.res): each of the 16 real gm-cell devices within 5 % (the drawn sizes
#    are those figures rounded to drawable W and L; the N follower M1/M4, 0.42/4 at the
#    minimum width, is the farthest, 4.4 % above).
# Planted faults: a capacitor in a copy of the netlist (ideal-element check); a copy of
# ncell.sch with M22 W 17.8 -> 0.42 (both size checks must name M22, and only it); a copy of
# ncell.sch with the gate of the dummy MDUM1 on the signal net in (the simulation netlist must
# refuse it, neither leave it out nor keep it silently).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need_ota_hand
source [file join $root lib xschem.tcl]

set out [test::dir ota_netlist]

# ---------------------------------------------------------------- the design as drawn
proc committed {} {
    set c [dict create]
    foreach f [lsort [glob [file join $::root ota *.sch] [file join $::root ota *.sym]]] {
        set fh [open $f]; dict set c [file tail $f] [read $fh]; close $fh
    }
    return $c
}
set before [committed]
namespace eval draw { variable dry 1 }
source [file join $root ota draw.tcl]
test::ok "ota/draw.tcl read without writing (ota/*.sch, *.sym unchanged): sheets [join [dict keys $draw::intended] ,]" \
    [expr {[lsort [dict keys $draw::intended]] eq {ncell nota ota pcell pota} && [committed] eq $before}]

# flattened drawn devices below CELL: path -> {model W L nf m}, paths as xschem::devices names
# them (a device NAME is xname, an instance keeps its name, all lower case)
proc drawn {cell {prefix ""}} {
    set d [dict create]
    dict for {name v} [dict get $draw::intended $cell] { dict set d [string tolower ${prefix}x$name] $v }
    foreach {inst sub} [dict get $draw::children $cell] {
        set d [dict merge $d [drawn $sub [string tolower $prefix$inst.]]]
    }
    return $d
}
# the devices of a netlist as path -> {model W L nf m}
proc sizes {devs} {
    set s [dict create]
    foreach d $devs { dict set s [dict get $d path] [list [dict get $d model] [dict get $d W] [dict get $d L] [dict get $d nf] [dict get $d m]] }
    return $s
}
# differences between two path -> {model W L nf m} tables (sizes compared as numbers):
# list of {path a b}, "missing" where one side lacks the device
proc sizediff {a b} {
    set diff {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set va [expr {[dict exists $a $k] ? [dict get $a $k] : "missing"}]
        set vb [expr {[dict exists $b $k] ? [dict get $b $k] : "missing"}]
        set same [expr {[llength $va] == 5 && [llength $vb] == 5 && [lindex $va 0] eq [lindex $vb 0]}]
        if {$same} { foreach i {1 2 3 4} { if {[lindex $va $i] != [lindex $vb $i]} { set same 0 } } }
        if {!$same} { lappend diff [list $k $va $vb] }
    }
    return $diff
}
proc counts {tab} {
    set c [dict create]
    dict for {p v} $tab { dict incr c [lindex $v 0] [lindex $v 4] }
    return [lsort -stride 2 $c]
}
proc isdummy {path} { string match xmdum* [lindex [split $path .] end] }

set want [drawn ota]
# the dummies ota/match.tcl declares (a group's MDUM* members), flattened with the drawn hierarchy
proc declared {cell {prefix ""}} {
    set r {}
    foreach grp [dict get $match::groups $cell] {
        foreach m [lsearch -all -inline -glob $grp MDUM*] { lappend r [string tolower ${prefix}x$m] }
    }
    foreach {inst sub} [dict get $draw::children $cell] { lappend r {*}[declared $sub [string tolower $prefix$inst.]] }
    return $r
}
set dummies [lsort [declared ota]]
set ndum [llength $dummies]
set wantsim [dict filter $want script {p v} {expr {$p ni $dummies}}]
test::ok "drawn: [dict size $want] devices ($ndum of them the MDUM* dummies of ota/match.tcl), [counts $want]" \
    [expr {$ndum > 0 && [llength [lmap p $dummies {expr {[dict exists $want $p] ? $p : [continue]}}]] == $ndum}]

# ---------------------------------------------------------------- the two netlists
set nets [dict create]
foreach {mode lvs} {sim 0 lvs 1} {
    set ok [expr {![catch {xschem::netlist [file join $root ota ota.sch] [file join $out $mode] $lvs} net]}]
    test::ok "ota.sch netlists ($mode)" $ok $net
    if {!$ok} continue
    dict set nets $mode $net
    if {$lvs} {
        set fh [open $net]; set txt [read $fh]; close $fh
        test::ok "lvs: top is .subckt ota with the 8 pins in order" \
            [regexp -line {^\.subckt ota v1 v2 vref vcn vcp out vdd vss$} $txt]
    }
    set subs [lsort [lsearch -all -inline -not [dict keys [xschem::subckts $net]] ""]]
    test::ok "$mode: subckts [join $subs ,]" [expr {$subs eq [lsort [expr {$lvs ? {ota nota pota ncell pcell} : {nota pota ncell pcell}}]]}]
    set bad [xschem::ideal $net]
    test::ok "$mode: no ideal element (V I E G F H B C R) inside the OTA" [expr {![llength $bad]}] $bad
}

if {[dict exists $nets lvs]} {
    set ldevs [xschem::devices [dict get $nets lvs]]
    set lv [sizes $ldevs]
    test::ok "lvs: [dict size $lv] devices = drawn [dict size $want], per model [counts $lv]" \
        [expr {[dict size $lv] == [dict size $want] && [counts $lv] eq [counts $want]}] "drawn [counts $want]"
    set d [sizediff $want $lv]
    test::ok "lvs: every device as ota/draw.tcl draws it (model W L nf m, dummies included)" [expr {![llength $d]}] [lrange $d 0 5]
    set tied [lsort [lmap t [xschem::tiedoff $ldevs] {dict get $t path}]]
    test::ok "lvs: the tied-off devices (d g s b one net) are the $ndum declared dummies ([llength $tied])" \
        [expr {$tied eq $dummies}] "tied-off not declared: [lmap p $tied {expr {$p in $dummies ? [continue] : $p}}]; declared not tied-off: [lmap p $dummies {expr {$p in $tied ? [continue] : $p}}]"
}
if {[dict exists $nets sim] && [dict exists $nets lvs]} {
    set sv [sizes [xschem::devices [dict get $nets sim]]]
    set nsim [expr {[dict size $lv] - [llength $tied]}]
    test::ok "sim: [dict size $sv] devices = lvs [dict size $lv] - $ndum tied-off dummies ($nsim), per model [counts $sv]" \
        [expr {[dict size $sv] == $nsim && [counts $sv] eq [counts $wantsim]}] "want [counts $wantsim]"
    set d [sizediff $wantsim $sv]
    test::ok "sim: every device as ota/draw.tcl draws it, no dummy" [expr {![llength $d]}] [lrange $d 0 5]
    set fh [open [dict get $nets sim]]; set txt [read $fh]; close $fh
    set ncom [llength [regexp -all -inline -line {^\* tied off \(d g s b on (?:vdd|vss)\), not simulated: XMDUM\d} $txt]]
    set nlocal 0; dict for {c t} $draw::intended { incr nlocal [llength [lsearch -all -glob [dict keys $t] MDUM*]] }
    test::ok "sim: each dummy line of the five subckts left as a comment ($ncom of $nlocal)" [expr {$ncom == $nlocal}]
}

# ---------------------------------------------------------------- gm cells against ota/hand.tcl
set hand [test::readres [file join $env::run ota hand hand.res]]
set a [dict get $hand a]; set s2 [expr {($a / (1 - $a))**2}]
set handwl [dict create \
    ncell [dict create xm1d wl_div_n xm4d wl_div_n xm1 {wl_div_n s2} xm4 {wl_div_n s2} xm21 wl_m21 xm51 wl_m21 xm22 wl_m22 xm52 wl_m22] \
    pcell [dict create xm1d wl_div_p xm4d wl_div_p xm1 {wl_div_p s2} xm4 {wl_div_p s2} xm21 wl_m21p xm51 wl_m21p xm22 wl_m22p xm52 wl_m22p]]
# devices of CELL (LVS netlist of ota.sch or of a cell's own sheet) off ota/hand.tcl's W/L by
# more than 5 %: list of {path W/L hand}
proc handdiff {net cell} {
    global hand handwl s2
    set bad {}
    set devs [dict create]
    foreach d [xschem::devices $net $cell] { dict set devs [dict get $d path] $d }
    dict for {p k} [dict get $handwl $cell] {
        if {![dict exists $devs $p]} { lappend bad [list $p missing]; continue }
        set dv [dict get $devs $p]
        set wl [expr {[dict get $dv W] * [dict get $dv nf] * [dict get $dv m] / double([dict get $dv L])}]
        set h [expr {[dict get $hand [lindex $k 0]] * ([llength $k] > 1 ? $s2 : 1)}]
        if {abs($wl / $h - 1) > 0.05} { lappend bad [list $p [format %.4g $wl] [format %.4g $h]] }
    }
    return $bad
}
if {[dict exists $nets lvs]} {
    foreach cell {ncell pcell} {
        set d [handdiff [dict get $nets lvs] $cell]
        test::ok "$cell: the 8 gm-cell devices' W/L within 5 % of ota/hand.tcl's" [expr {![llength $d]}] $d
    }
}

# ---------------------------------------------------------------- planted faults
# the ideal-element check: a capacitor planted in a copy of the netlist
if {[dict exists $nets lvs]} {
    set fh [open [dict get $nets lvs]]; set txt [read $fh]; close $fh
    set planted [file join $out planted_cap.spice]
    set fh [open $planted w]
    puts $fh [regsub {(\.subckt ncell [^\n]*\n)} $txt "\\1C1 a b 1p\n"]
    close $fh
    set bad [xschem::ideal $planted]
    test::ok "planted C1 inside ncell is found" [expr {[llength $bad] == 1 && [string match "ncell: c1 *" [lindex $bad 0]]}] $bad
}

# a copy of ncell.sch (LVS netlist of the sheet alone: top .subckt ncell)
set fh [open [file join $root ota ncell.sch]]; set sch [read $fh]; close $fh
proc sheetnet {name text lvs} {
    global out
    file mkdir [file join $out $name]
    set f [file join $out $name ncell.sch]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return [xschem::netlist $f [file join $out $name net] $lvs]
}
set orig [sheetnet orig $sch 1]
test::ok "size check: ncell.sch as drawn, no difference" [expr {![llength [sizediff [drawn ncell] [sizes [xschem::devices $orig]]]]}]

# planted size fault: M22 W 17.8 -> 0.42
set n [regsub {(name=M22\nL=1\nW=)17\.8\n} $sch {\10.42
} faulty]
test::ok "fault planted in the ncell copy (M22 W 17.8 -> 0.42)" [expr {$n == 1}]
set bad [sheetnet fault_w $faulty 1]
set d [sizediff [drawn ncell] [sizes [xschem::devices $bad]]]
test::ok "size check against ota/draw.tcl finds the planted fault (xm22 W 17.8 -> 0.42), only it" \
    [expr {[llength $d] == 1 && [lindex $d 0 0] eq "xm22" && [lindex $d 0 1 1] == 17.8 && [lindex $d 0 2 1] == 0.42}] $d
set d [handdiff $bad ncell]
test::ok "W/L check against ota/hand.tcl finds the planted fault (xm22), only it" \
    [expr {[llength $d] == 1 && [lindex $d 0 0] eq "xm22"}] $d

# planted mis-wired dummy: MDUM1's gate label (40 left of the device, on vss) moved to in
set n 0
if {[regexp {C \{sky130_fd_pr/\S+\.sym\} (\d+) (\d+) 0 0 \{name=MDUM1\n} $sch -> x y]} {
    set gx [expr {$x - 40}]
    set n [regsub "(C \\{lab_pin.sym\\} $gx $y 0 0 \\{name=\\S+ sig_type=std_logic lab=)vss(\\})" $sch {\1in\2} miswired]
}
test::ok "fault planted in the ncell copy (MDUM1's gate on in)" [expr {$n == 1}]
if {$n == 1} {
    set g {}
    if {![catch {sheetnet fault_dummy $miswired 1} lnet]} {
        set g [lmap d [xschem::devices $lnet] {expr {[dict get $d path] eq "xmdum1" ? [dict get $d nets] : [continue]}}]
    }
    test::ok "lvs netlist of the copy: xmdum1 d g s b = vss in vss vss ([join $g])" [expr {[join $g] eq "vss in vss vss"}] $lnet
    set ok [expr {![catch {sheetnet fault_dummy_sim $miswired sub} msg]}]
    test::ok "sim netlist of the copy refused, naming xmdum1 (not dropped, not kept silently)" \
        [expr {!$ok && [string match "*xmdum1 (d g s b = vss in vss vss*" $msg]}] $msg
    set ok [expr {![catch {sheetnet orig_sim $sch sub} snet]}]
    test::ok "the unchanged ncell.sch: sim netlist without its 8 dummies" \
        [expr {$ok && [llength [xschem::devices $snet ncell]] == [dict size [drawn ncell]] - [llength [declared ncell]]}] $snet
}

test::done
