# filter/parasitics.tcl (the tool of filter/parasitic_study.md): per-node wiring sums of a
# hand-written netlist with known C elements (tests/cases/parasitics/small.spice): ground sums
# over every non-signal net, couplings between signal nodes in either order, units f/a/p,
# devices and supply-only and self capacitors ignored. Planted: the same netlist with one
# value's unit changed (f -> p) must change the n1 sum.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root filter parasitics.tcl]

proc fF {d args} { return [format %.3f [expr {[dict get $d {*}$args] * 1e15}]] }
set net [file join $here parasitics small.spice]
set d [fpar::sums $net]
test::ok "n1 to ground: 10 f + 5 f = 15 fF" [expr {[fF $d ground n1] == 15.0}] [fF $d ground n1]
test::ok "n3 to ground: 300 a to an OTA internal net = 0.3 fF (self capacitor ignored)" [expr {[fF $d ground n3] == 0.3}] [fF $d ground n3]
test::ok "n1-n3 coupling, both orders: 3 fF" [expr {[fF $d couple {n1 n3}] == 3.0}] [fF $d couple {n1 n3}]
test::ok "n1-in coupling: 0.001 p = 1 fF" [expr {[fF $d couple {n1 in}] == 1.0}] [fF $d couple {n1 in}]
test::ok "no figure from vdd-vss or the MIM device" [expr {[fF $d ground out] == 0.0 && [fF $d ground nL2] == 0.0}]

set fh [open $net]; set txt [read $fh]; close $fh
set bad [file join [test::dir parasitics] parasitics_fault.spice]
file mkdir [file dirname $bad]
set fh [open $bad w]; puts -nonewline $fh [string map {"C1 vss n1 5f" "C1 vss n1 5p"} $txt]; close $fh
set b [fpar::sums $bad]
test::ok "planted unit change (5 f -> 5 p) fails the n1 = 15 fF expression" [expr {[fF $b ground n1] != 15.0}] [fF $b ground n1]
test::done
