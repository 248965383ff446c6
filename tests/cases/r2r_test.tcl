# Rail-to-rail OTA (r2r): the bench pipeline and the planted faults of issue 13.
#  1. at every CI point the bench (stage sch_r2r of tests/benches.tcl) reports every figure
#     the spec table r2r/spec.tcl reads, and the hand analysis every figure it reads;
#  2. the hand analysis against the simulation (each within a band that catches a factor of 2):
#     Gm of the pair (hand gm_pair against the bench's largest Gm over vt, tune_hi x gm: the
#     steering at w -> 1 passes the whole pair current), the quiescent current, Gm*Rout;
#  3. planted faults, each in a copy of the netlist, simulated at typical in a run root of the
#     test's own: (a) the degeneration halved (RDA/RDB L/2): the loops retune Gm to 10 uA/V
#     with the steering far from its linear midpoint and twice the signal current in the pair,
#     so the eps row fails; (b) the handover removed: the detector's sense device tied to vss
#     (its gate off m), so the reference branch takes the whole detector current at every CM,
#     the shift never comes off and the shifted pair keeps the tails up to the top CM, where
#     its followers run out of headroom: the Gm-vs-CM row fails, its worst CM in the top half
#     of the range (Gm 0.7-7.7 uA/V at CM 1.0-1.4 V at typical);
#  4. each fault's failing figure judged by the row's own limit (spec::margin), beside the
#     unfaulted run's passing figure at the same point, and the limit's own edge: a figure at
#     the limit passes, one 0.1 % past it fails, on the side the row limits.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need hand sch_r2r
source [file join $root r2r bench.tcl]
source [file join $root lib spec.tcl]

set rows [spec::load [file join $root r2r spec.tcl]]
set res [ngspice::load [file join $env::run r2r sch r2r.res]]
set hand [test::readres [file join $env::run r2r hand hand.res]]
set pts [concat [corners::set_of ci] [lmap k [corners::seeds ci] { string cat $corners::typical #s$k }]]

# 1. every figure the spec rows read
set want {}
dict for {name r} $rows {
    dict for {view m} [dict get $r -meas] {
        lappend want $view [lindex [split $m .] 0] [lindex [split $m .] 1] [dict get $r -at]
    }
}
foreach {view bench fig at} $want {
    if {$view eq "hand"} {
        test::ok "hand figure $fig" [dict exists $hand $fig]
        continue
    }
    foreach pt $pts {
        if {[string match *#s* $pt] && "$view:mc" ni $at} continue
        test::ok "$pt: $view $bench.$fig reported" [expr {[dict exists $res $pt] && [dict exists [dict get $res $pt] $fig]}]
    }
}

# 2. hand against simulation (typical)
set f [dict get $res $corners::typical]
proc within {name a b lo hi} {
    set r [expr {double($a) / $b}]
    test::ok $name [expr {$r >= $lo && $r <= $hi}] [format "hand %.4g sim %.4g ratio %.3f (band %.2f..%.2f)" $a $b $r $lo $hi]
}
within "hand Gm of the pair vs the largest simulated Gm" [dict get $hand gm_pair] \
    [expr {[dict get $f tune_hi] * [dict get $f gm]}] 0.7 1.4
within "hand quiescent current vs the simulated" [dict get $hand iq_typ] [dict get $f iq] 0.8 1.25
within "hand Gm*Rout vs the simulated" [dict get $hand gm_rout] [dict get $f gm_rout] 0.5 2.0

# 3. planted faults
set dir [test::dir r2r]
set net [xschem::netlist [file join $root r2r r2r.sch] [file join $dir netlist] sub]
set fh [open $net]; set txt [read $fh]; close $fh
proc plant {txt map what} {
    set out [string map $map $txt]
    test::ok "fault planted: $what" [expr {$out ne $txt}]
    return $out
}
# each fault simulated at the CMs that show it (r2r_bench::cms narrowed: the eps and Gm-vs-CM
# figures of bench.tcl's finish are then taken over those CMs), to keep make test short:
# (a) CM 0.9 V, where the ladder idles; (b) CM 0.9 V (the reference) and 1.4 V (the top half)
set faults [dict create \
    half_rdeg [list [plant $txt {"L=35 " "L=17.5 "} "degeneration halved"] r2r.eps_worst eps_worst {0.9}] \
    no_handover [list [plant $txt {"XMQ1 vdd m cdet" "XMQ1 vdd vss cdet"} "detector sense device off"] r2r.gmcm_dev gmcm_dev {0.9 1.4}]]
set good [dict get $res $corners::typical]
dict for {name fl} $faults {
    lassign $fl ftxt row fig cms
    set fnet [file join $dir $name.spice]
    set fh [open $fnet w]; puts -nonewline $fh $ftxt; close $fh
    set allcms $r2r_bench::cms; set r2r_bench::cms $cms
    set fres [r2r_bench::finish [ngspice::run -block tests -view r2r -name $name \
        -circuit [r2r_bench::circuit $fnet] -control [r2r_bench::control {eps}]]]
    set r2r_bench::cms $allcms
    set r [dict get $rows $row]
    set sc [dict get $r -scale]
    set fpt [dict get $fres $corners::typical]
    test::ok "$name: $fig reported" [dict exists $fpt $fig]
    if {![dict exists $fpt $fig]} continue
    set vf [expr {[dict get $fpt $fig] * $sc}]; set vg [expr {[dict get $good $fig] * $sc}]
    test::ok "$name: $row fails on the fault" [expr {[spec::margin $r $vf] < 0}] "fault $vf, limit [spec::limit_text $r]"
    test::ok "$name: $row passes without it" [expr {[spec::margin $r $vg] >= 0}] "good $vg"
    if {$name eq "no_handover"} {
        # where: in the top half of the CM range (the shifted pair keeps the tails while its
        # followers run out of headroom); at the low end Gm moves too (vt is tuned at CM VDD/2, where
        # the fault leaves the shifted pair partly on), but less
        set worst -1; set wcm ""
        foreach cm $cms i [lsearch -all $cms *] {
            set d [expr {abs([dict get $fpt gm_cm$i] / [dict get $fpt gm] - 1) * $sc}]
            if {$d > $worst} { set worst $d; set wcm $cm }
        }
        test::ok "$name: the Gm-vs-CM row fails at the top of the CM range" [expr {$wcm > 0.9 && [spec::margin $r $worst] < 0}] \
            "largest deviation $worst % at CM $wcm"
    }
}

# 4. the limit's edge on both sides of every r2r row (a row's own limits, not typed here)
dict for {name r} $rows {
    foreach side {-min -max} dir {-1 1} {
        set lim [dict get $r $side]
        if {$lim eq ""} continue
        set past [expr {$lim + $dir * max(abs($lim), 1e-9) * 1e-3}]
        test::ok "$name $side: at the limit passes" [expr {[spec::margin $r $lim] >= 0}]
        test::ok "$name $side: 0.1 % past it fails" [expr {[spec::margin $r $past] < 0}]
    }
}
test::done
