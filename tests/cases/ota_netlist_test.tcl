# OTA schematics: ota/ota.sch netlists in both modes (simulation and LVS), the flattened
# device counts per model match the drawing, no ideal element inside the OTA subckts, and a
# planted size fault (a copy of ncell.sch with M22 W=0.42) is found by the device-size check.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root lib xschem.tcl]

set out [file join $root run test ota_netlist]
file delete -force $out
file mkdir $out

# expected flattened counts: 2 nota (ncell + 4 plvt + 4 nfet + trickle nfet) + 2 pota (pcell +
# 4 nlvt + 4 pfet + trickle nfet) + PMOS mirror (2 pfet) + NMOS mirror (2 nfet);
# ncell 6 nlvt + 2 plvt, pcell 6 plvt + 2 nlvt; plus the dummies MDUM* of ota/match.tcl's
# groups (2 per group): ncell 6 nlvt + 2 plvt, pcell 6 plvt + 2 nlvt, nota 2 plvt + 2 nfet,
# pota 2 pfet + 2 nlvt, ota 2 pfet + 2 nfet: 72 + 52 = 124 transistors; and the P cells'
# divider feed-forward MIMs CF1, CF4: 2 pcells x 2 = 4; 128 devices
set want [dict create nfet_01v8_lvt 44 pfet_01v8_lvt 44 nfet_01v8 20 pfet_01v8 16 cap_mim_m3_1 4]

proc counts {devs} {
    set c [dict create]
    foreach d $devs { dict incr c [dict get $d model] [dict get $d m] }
    return [dict map {k v} $c {set v}]
}

# path -> "W L nf m" (lower case names), the device-size check
proc sizes {devs} {
    set s [dict create]
    foreach d $devs { dict set s [dict get $d path] [list [dict get $d model] [dict get $d W] [dict get $d L] [dict get $d nf] [dict get $d m]] }
    return $s
}
proc sizediff {a b} {
    set sa [sizes $a]; set sb [sizes $b]; set diff {}
    foreach k [lsort -unique [concat [dict keys $sa] [dict keys $sb]]] {
        set va [expr {[dict exists $sa $k] ? [dict get $sa $k] : "missing"}]
        set vb [expr {[dict exists $sb $k] ? [dict get $sb $k] : "missing"}]
        if {$va ne $vb} { lappend diff [list $k $va $vb] }
    }
    return $diff
}

foreach {mode lvs} {sim 0 lvs 1} {
    set ok [expr {![catch {xschem::netlist [file join $root ota ota.sch] [file join $out $mode] $lvs} net]}]
    test::ok "ota.sch netlists ($mode)" $ok $net
    if {!$ok} continue
    if {$lvs} {
        set fh [open $net]; set txt [read $fh]; close $fh
        test::ok "lvs: top is .subckt ota with the 8 pins in order" \
            [regexp -line {^\.subckt ota v1 v2 vref vcn vcp out vdd vss$} $txt]
    }
    set devs [xschem::devices $net]
    set c [counts $devs]
    test::ok "$mode: device counts per model [lsort -stride 2 $c]" \
        [expr {[lsort -stride 2 $c] eq [lsort -stride 2 $want]}] "want [lsort -stride 2 $want]"
    test::ok "$mode: 128 devices in all (72 + 52 dummy transistors, 4 MIMs)" [expr {[llength $devs] == 128}] [llength $devs]
    set subs [lsort [lsearch -all -inline -not [dict keys [xschem::subckts $net]] ""]]
    test::ok "$mode: subckts [join $subs ,]" [expr {$subs eq [lsort [expr {$lvs ? {ota nota pota ncell pcell} : {nota pota ncell pcell}}]]}]
    set bad [xschem::ideal $net]
    test::ok "$mode: no ideal element (V I E G F H B C R) inside the OTA" [expr {![llength $bad]}] $bad
    set devs_$mode $devs
}
test::ok "sim and lvs netlists hold the same device sizes" \
    [expr {![llength [sizediff $devs_sim $devs_lvs]]}] [sizediff $devs_sim $devs_lvs]

# the ideal-element check itself: a capacitor planted in a copy of the netlist
set fh [open [file join $out lvs ota.spice]]; set txt [read $fh]; close $fh
set planted [file join $out planted_cap.spice]
set fh [open $planted w]
puts $fh [regsub {(\.subckt ncell [^\n]*\n)} $txt "\\1C1 a b 1p\n"]
close $fh
set bad [xschem::ideal $planted]
test::ok "planted C1 inside ncell is found" [expr {[llength $bad] == 1 && [string match "ncell: c1 *" [lindex $bad 0]]}] $bad

# planted size fault: ncell.sch copy with M22 W=17.8 -> 0.42
set fh [open [file join $root ota ncell.sch]]; set sch [read $fh]; close $fh
set n [regsub {(name=M22\nL=1\nW=)17\.8\n} $sch {\10.42
} faulty]
test::ok "fault planted in the ncell copy" [expr {$n == 1}]
file mkdir [file join $out fault]
set fh [open [file join $out fault ncell.sch] w]; puts -nonewline $fh $faulty; close $fh
set orig [xschem::devices [xschem::netlist [file join $root ota ncell.sch] [file join $out orig] 1]]
set bad  [xschem::devices [xschem::netlist [file join $out fault ncell.sch] [file join $out fault_net] 1]]
test::ok "size check: ncell against itself, no difference" [expr {![llength [sizediff $orig $orig]]}]
set d [sizediff $orig $bad]
test::ok "size check finds the planted fault (xm22 W 17.8 -> 0.42)" \
    [expr {[llength $d] == 1 && [lindex $d 0 0] eq "xm22" && [lindex $d 0 1 1] == 17.8 && [lindex $d 0 2 1] == 0.42}] $d

test::done
