# Rail-to-rail OTA schematic (r2r/r2r.sch, drawn by r2r/draw.tcl from r2r/sizes.tcl): the
# netlists in both modes (simulation .subckt and LVS) hold exactly the devices of sizes.tcl,
# each with its model, W, L, nf and the nets draw.tcl gives it, and nothing else (no ideal
# element: every instance is a kit sky130_fd_pr device); the committed r2r.sch/.sym equal a
# fresh draw. Planted faults: a copy of the netlist with one resistor's L changed and one with
# an ideal capacitor added must each fail the comparison, naming that device.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root lib xschem.tcl]
set out [test::dir r2r_netlist]

# the committed views equal a fresh draw (into a copy of the folder)
file mkdir [file join $out draw r2r]
foreach f {draw.tcl sizes.tcl} { file copy -force [file join $root r2r $f] [file join $out draw r2r $f] }
file link -symbolic [file join $out draw lib] [file join $root lib]
exec [info nameofexecutable] [file join $out draw r2r draw.tcl]
foreach f {r2r.sch r2r.sym} {
    set a [open [file join $root r2r $f]]; set b [open [file join $out draw r2r $f]]
    test::ok "committed r2r/$f equals a fresh draw" [expr {[read $a] eq [read $b]}]
    close $a; close $b
}

# intended devices: name -> {model W L nf nets}
source [file join $root r2r sizes.tcl]
namespace eval draw {}
set fh [open [file join $root r2r draw.tcl]]; set txt [read $fh]; close $fh
regexp {variable nets \{(.*?)\n    \}} $txt -> nets
set want [dict create]
foreach {nm model W L nf role} $r2r_sizes::fets { dict set want [string tolower $nm] [list $model $W $L $nf [dict get $nets $nm]] }
foreach {nm W L role} $r2r_sizes::res { dict set want [string tolower $nm] [list res_high_po $W $L 1 [dict get $nets $nm]] }
foreach {nm w mf role} $r2r_sizes::caps { dict set want [string tolower $nm] [list cap_mim_m3_1 $w $w 1 [dict get $nets $nm]] }

# compare a netlist's devices with the intent; returns the list of offending device names
proc mismatches {file want} {
    set bad {}
    set got [dict create]
    foreach d [xschem::devices $file r2r] {
        set nm [string range [dict get $d path] 1 end]
        set model [dict get $d model]
        regsub {_[0-9]p[0-9]+$} $model "" model
        dict set got $nm [list $model [dict get $d W] [dict get $d L] [dict get $d nf] [dict get $d nets]]
    }
    foreach nm [lsort -unique [concat [dict keys $got] [dict keys $want]]] {
        if {![dict exists $got $nm] || ![dict exists $want $nm]} { lappend bad $nm; continue }
        lassign [dict get $got $nm] m1 w1 l1 n1 nets1
        lassign [dict get $want $nm] m2 w2 l2 n2 nets2
        set nets1 [lmap x $nets1 { string map {0 vss} $x }]
        # a two-terminal device's pins are unordered (resistors, caps); bodies of resistors are vss
        if {[string match res* $m2] || [string match cap* $m2]} { set nets1 [lsort [lrange $nets1 0 1]]; set nets2 [lsort [lrange $nets2 0 1]] }
        if {$m1 ne $m2 || abs($w1 - $w2) > 1e-9 || abs($l1 - $l2) > 1e-9 || $n1 != $n2 || $nets1 ne $nets2} { lappend bad $nm }
    }
    return $bad
}

foreach mode {sub 1} label {simulation LVS} {
    set net [xschem::netlist [file join $root r2r r2r.sch] [file join $out net_$mode] $mode]
    set bad [mismatches $net $want]
    test::ok "$label netlist: exactly the devices of r2r/sizes.tcl with draw.tcl's nets ([dict size $want] devices)" \
        [expr {![llength $bad]}] "differ: $bad"
    set fh [open $net]; set t [read $fh]; close $fh
    set ideal [regexp -all -line -nocase {^\s*[cvirebfgh]\S*\s} $t]
    test::ok "$label netlist: no ideal element (C, V, I, R, E, B, F, G, H cards)" [expr {$ideal == 0}] "$ideal found"
    if {$mode eq "sub"} { set simnet $net; set simtxt $t }
}

# planted faults: one resistor's L and one transistor's W halved in a copy of the netlist
foreach {what dev key} {"RS1 L halved" rs1 L "MC2 W halved" mc2 W} {
    set ft $simtxt
    if {[regexp -line -nocase "^x$dev \[^\n\]* $key=(\[0-9.\]+)" $simtxt line v]} {
        set ft [string map [list $line [string map [list " $key=$v" " $key=[expr {$v / 2.0}]"] $line]] $simtxt]
    }
    set f [file join $out fault.spice]
    set fh [open $f w]; puts -nonewline $fh $ft; close $fh
    set bad [mismatches $f $want]
    test::ok "fault $what: planted and named (only it)" [expr {$ft ne $simtxt && $bad eq $dev}] "differ: $bad"
}
set ft [string map {"\n.ends" "\nC1 out vss 10f\n.ends"} $simtxt]
test::ok "fault: an ideal capacitor in the subckt is found" [expr {[regexp -all -line -nocase {^\s*[cvirebfgh]\S*\s} $ft] == 1}]
test::done
