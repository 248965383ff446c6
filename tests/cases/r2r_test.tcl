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
#  4. each fault's failing figure judged by the row's own limit (spec::passes), beside the
#     unfaulted run's passing figure at the same point, and the limit's own edge: a figure at
#     the limit passes (fails on a strict side: r2r.thd, "below -40 dB"), one 0.1 % past it
#     fails, 0.1 % inside passes, on the side the row limits;
#  5. power (row r2r.power) recomputed here from its parts: sch, at each CI point, the 8 OTAs
#     (filter/hand gmc.n_ota + 1 replica) x the bench's iq x the point's VDD + the loop's share
#     from tuning/hand.tcl's figures (one integrating amplifier x VDD, the clock x VDD^2); hand,
#     the worst of the 45 points the same way from the hand's per-point iq; and the bench's
#     finish step writes no power when iq or the loop share is removed or garbled.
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
    test::ok "$name: $row fails on the fault" [expr {![spec::passes $r $vf]}] "fault $vf, limit [spec::limit_text $r]"
    test::ok "$name: $row passes without it" [spec::passes $r $vg] "good $vg"
    if {$name eq "no_handover"} {
        # where: in the top half of the CM range (the shifted pair keeps the tails while its
        # followers run out of headroom); at the low end Gm moves too (vt is tuned at CM VDD/2, where
        # the fault leaves the shifted pair partly on), but less
        set worst -1; set wcm ""
        foreach cm $cms i [lsearch -all $cms *] {
            set d [expr {abs([dict get $fpt gm_cm$i] / [dict get $fpt gm] - 1) * $sc}]
            if {$d > $worst} { set worst $d; set wcm $cm }
        }
        test::ok "$name: the Gm-vs-CM row fails at the top of the CM range" [expr {$wcm > 0.9 && ![spec::passes $r $worst]}] \
            "largest deviation $worst % at CM $wcm"
    }
}

# 4. the limit's edge on both sides of every r2r row (a row's own limits, not typed here)
dict for {name r} $rows {
    foreach side {-min -max} dir {-1 1} {
        set lim [dict get $r $side]
        if {$lim eq ""} continue
        set d [expr {$dir * max(abs($lim), 1e-9) * 1e-3}]
        if {[string range $side 1 end] in [dict get $r -strict]} {
            test::ok "$name $side (strict): at the limit fails" [expr {![spec::passes $r $lim]}]
        } else {
            test::ok "$name $side: at the limit passes" [spec::passes $r $lim]
        }
        test::ok "$name $side: 0.1 % inside passes" [spec::passes $r [expr {$lim - $d}]]
        test::ok "$name $side: 0.1 % past it fails" [expr {![spec::passes $r [expr {$lim + $d}]]}]
    }
}

# 5. power from its parts (not from r2r/hand.tcl's or the bench's arithmetic)
set fh [ngspice::load [file join $env::run filter hand hand.res]]
set th [ngspice::load [file join $env::run tuning hand hand.res]]
set n [expr {int([dict get $fh hand gmc.n_ota]) + 1}]
lassign [lmap k {p_op p_clk vdd} { dict get $th hand $k }] pop pclk vt
proc share {v} { expr {$::pop/2 * $v/$::vt + $::pclk * ($v/$::vt)**2} }
test::ok "the ladder's OTAs + 1 replica: $n" [expr {$n == 8}]
foreach pt [corners::set_of ci] {
    set v [lindex [corners::parse $pt] 2]
    set f [dict get $res $pt]
    if {![dict exists $f iq] || ![dict exists $f power]} { test::ok "$pt: sch iq and power reported" 0; continue }
    set want [expr {$n * [dict get $f iq] * $v + [share $v]}]
    test::ok [format "%s: sch power %.4f mW = %d x %.2f uA x %.2f V + loops %.4f mW (%.4f mW)" $pt [expr {[dict get $f power]*1e3}] \
        $n [expr {[dict get $f iq]*1e6}] $v [expr {[share $v]*1e3}] [expr {$want*1e3}]] [expr {abs([dict get $f power]/$want - 1) < 1e-9}]
}
set loop [ngspice::load [file join $env::run r2r hand loop.res]]
set worst 0; set wpt -
dict for {pt f} $loop {
    set p [expr {$n * [dict get $f iq] * [lindex [corners::parse $pt] 2] + [share [lindex [corners::parse $pt] 2]]}]
    if {$p > $worst} { set worst $p; set wpt $pt }
}
test::ok "hand: the per-point file holds the 45 PVT points" [expr {[lsort [dict keys $loop]] eq [lsort [corners::set_of full]]}]
test::ok [format "hand: power_worst %.4f mW = the worst of the 45 points recomputed (%.4f mW, %s)" [expr {[dict get $hand power_worst]*1e3}] \
    [expr {$worst*1e3}] $wpt] [expr {abs([dict get $hand power_worst]/$worst - 1) < 1e-9 && $wpt ne "-"
        && abs([dict get $loop $wpt power]/[dict get $hand power_worst] - 1) < 1e-9}]
test::ok "hand: the worst point is at least the typical figure" [expr {[dict get $hand power_worst] >= [dict get $hand power_total]}]
# the finish step on written figures: present with iq and the share; removed or garbled -> none
set typ $corners::typical
foreach {what in has} [list \
    "iq given" [dict create $typ {iq 50e-6}] 1 \
    "iq removed" [dict create $typ {gm 1e-5}] 0 \
    "iq nan" [dict create $typ {iq nan}] 0 \
    "iq -INF" [dict create $typ {iq -INF}] 0 \
    "iq text" [dict create $typ {iq abc}] 0 \
    "a point without a loop share" [dict create xx_27_1.80 {iq 50e-6}] 0 \
    "a Monte Carlo seed" [dict create $typ#s1 {iq 50e-6}] 0] {
    set out [r2r_bench::finish $in]
    set pt [lindex [dict keys $in] 0]
    test::ok "finish, $what: power [expr {$has ? "written" : "not written"}]" [expr {[dict exists $out $pt power] == $has}]
}
set out [r2r_bench::finish [dict create $typ {iq 50e-6}]]
test::ok "finish: 50 uA at typical -> [format %.4f [expr {[dict get $out $typ power]*1e3}]] mW" \
    [expr {abs([dict get $out $typ power] - ($n * 50e-6 * 1.8 + [share 1.8])) < 1e-15}]
set lf [file join $env::run r2r hand loop.res]
file rename -force $lf $lf.away
set out [r2r_bench::finish [dict create $typ {iq 50e-6}]]
file rename -force $lf.away $lf
test::ok "finish: without the hand's loop.res no power" [expr {![dict exists $out $typ power]}]
test::done
