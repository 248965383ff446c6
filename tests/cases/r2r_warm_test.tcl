# Rail-to-rail OTA bench: the warm-started DC sweeps (r2r_bench::warmstart, one inert XSPICE
# instance) land on the same solution as cold ones. At typical, the vt search (part 1 of
# r2r/bench.tcl: two 91-point coarse sweeps and two 61-point fine ones, the points every other
# part starts from) runs twice in a run root of the test's own: once as the bench writes it,
# once with the warm-start lines left out (every point from the junction initial guess, gmin
# stepping). vt, tune_lo and tune_hi agree within 1e-3 relative (the toolchain notes measured
# 8.6e-5 at the CI points); a figure missing on either side fails.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need hand
source [file join $root r2r bench.tcl]

set dir [test::dir r2r_warm]
set net [xschem::netlist [file join $root r2r r2r.sch] [file join $dir netlist] sub]
set runs [dict create]
foreach how {warm cold} {
    set circ [r2r_bench::circuit $net]
    if {$how eq "cold"} {
        set w [r2r_bench::warmstart]
        test::ok "cold deck: the warm-start lines are in the bench's deck" [expr {[string first $w $circ] >= 0}]
        set circ [string map [list $w ""] $circ]
    }
    set r [ngspice::run -block tests -view r2r_warm -name $how -circuit $circ -control [r2r_bench::control {}]]
    dict set runs $how [dict get $r $corners::typical]
}
foreach fig {vt tune_lo tune_hi} {
    set have [expr {[dict exists $runs warm $fig] && [dict exists $runs cold $fig]}]
    test::ok "$fig reported warm and cold" $have
    if {!$have} continue
    set a [dict get $runs warm $fig]; set b [dict get $runs cold $fig]
    set rel [expr {abs($a - $b) / max(abs($b), 1e-3)}]
    test::ok [format "%s warm %.6g cold %.6g: within 1e-3 relative (%.2g)" $fig $a $b $rel] [expr {$rel <= 1e-3}]
}
test::done
