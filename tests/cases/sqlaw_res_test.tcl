# devices/sqlaw.tcl's third group (sqlaw_extra, merged into sqlaw.res / sqlaw_mc.res): the high-po
# resistor's R, sheet R and voltage coefficient, the weak-inversion slope n and VGS at 5 uA of
# nfet_03v3_nvt (W 10 L 0.8) and pfet_01v8_lvt (W 5 L 1). Checks: every figure at all 45 points;
# rval_high_po at typical equals the kit model's formula worked by hand (and a planted
# heads-left-out formula misses it); the MC seeds spread it by about the kit's mismatch; the
# table's vgs5u drives 5 uA in a separate operating-point deck (a planted +10 mV misses).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root lib ngspice.tcl]
test::need hand
set ci [corners::set_of ci]
set figs {rval_high_po rsh_high_po vcr_high_po n_nfet_03v3_nvt n_pfet_01v8_lvt vgs5u_nfet_03v3_nvt vgs5u_pfet_01v8_lvt}

set res [ngspice::load [file join $env::run devices sch sqlaw.res]]
set miss 0
dict for {pt f} $res { foreach k $figs { if {![dict exists $f $k]} { incr miss } } }
test::ok "the 7 figures at all [dict size $res] points ($miss missing)" [expr {[dict size $res] == 45 && $miss == 0}]
set ty [dict get $res $corners::typical]
# the model (continuous/models_resistors.spice) at tt, 27 C: one head 345.8312 ohm/sq over
# W + 0.1558 - 0.001 um, body 325 ohm/sq * (L + 0.247)/(W - 0.001) with tc1/tc2 from tnom 30 C
set w 0.999
set rhead [expr {345.8312 / ($w + 0.1558)}]
set rbody [expr {325.0 * 50.247 / $w * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * 9)}]
set r [dict get $ty rval_high_po]
set e [expr {$r / ($rhead + $rbody) - 1}]
test::ok [format "rval_high_po %.1f ohm = the model's formula %.1f within 0.1 %% (%+.3f %%)" $r [expr {$rhead + $rbody}] [expr {$e*100}]] \
    [expr {abs($e) < 1e-3}]
set e [expr {$r / $rbody - 1}]
test::ok [format "planted: the body alone (%.1f ohm) misses by > 0.1 %% (%+.2f %%)" $rbody [expr {$e*100}]] [expr {abs($e) >= 1e-3}]
test::ok "rsh_high_po = rval_high_po / 50 (to the printed digits)" [expr {abs([dict get $ty rsh_high_po] * 50 / $r - 1) < 1e-5}]
test::ok "vcr_high_po ~ 0 (the model has no voltage coefficient)" [expr {abs([dict get $ty vcr_high_po]) < 1e-6}]
foreach k {n_nfet_03v3_nvt n_pfet_01v8_lvt} {
    test::ok "$k = [dict get $ty $k] within 1..3" [expr {[dict get $ty $k] > 1 && [dict get $ty $k] < 3}]
}

# Monte Carlo: body 2.06e-2/sqrt(50) on ~16.3 kohm, head 6.3e-2 on ~300 ohm: sigma ~0.31 %
set mc [ngspice::load [file join $env::run devices sch sqlaw_mc.res]]
set vs {}; dict for {pt f} $mc { if {[dict exists $f rval_high_po]} { lappend vs [dict get $f rval_high_po] } }
set n [llength $vs]
if {$n >= 2} {
    set mu [expr {[tcl::mathop::+ {*}$vs] / $n}]; set s 0
    foreach v $vs { set s [expr {$s + ($v - $mu)**2}] }
    set rel [expr {sqrt($s / ($n - 1)) / $mu}]
} else { set rel 0 }
test::ok [format "MC: rval_high_po sigma/mean %.3f %% over %d seeds within 0.05..1 %%" [expr {$rel*100}] $n] \
    [expr {$rel > 5e-4 && $rel < 1e-2}]

# vgs5u in a separate deck: |VDS| 0.9 V, body at the source, each CI point's table VGS (copy j)
# and the same + 10 mV (planted, copy jp); every point of the run reads its own copies
set c "Vdd vdd 0 {vdd}\nVdn dn 0 0.9\nVdp dp vdd -0.9\n"
set ctl "op\n"
set j 0
foreach pt $ci {
    foreach {cp dv} [list $j 0 ${j}p 0.01] {
        set vn [expr {[dict get $res $pt vgs5u_nfet_03v3_nvt] + $dv}]
        set vp [expr {[dict get $res $pt vgs5u_pfet_01v8_lvt] + $dv}]
        append c "Vgn$cp gn$cp 0 $vn\nVan$cp dn dn$cp 0\nXMn$cp dn$cp gn$cp 0 0 sky130_fd_pr__nfet_03v3_nvt W=10 L=0.8\n"
        append c "Vgp$cp gp$cp vdd -$vp\nVap$cp dp$cp dp 0\nXMp$cp dp$cp gp$cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1\n"
        append ctl "echo @@R idn$cp \$&i(van$cp)\necho @@R idp$cp \$&i(vap$cp)\n"
    }
    incr j
}
set id [ngspice::run -block tests -name sqlaw_res_vgs -points $ci -circuit $c -control $ctl]
set j 0
foreach pt $ci {
    foreach {k dev} {idn nfet_03v3_nvt idp pfet_01v8_lvt} {
        set sim [expr {[dict exists $id $pt $k$j] ? [dict get $id $pt $k$j] : 0}]
        set pl [expr {[dict exists $id $pt ${k}${j}p] ? [dict get $id $pt ${k}${j}p] : 0}]
        test::ok [format "%s %s: vgs5u drives %.3f uA (5 uA within 1 %%)" $pt $dev [expr {$sim*1e6}]] \
            [expr {abs($sim / 5e-6 - 1) < 0.01}]
        test::ok [format "%s %s: planted +10 mV drives %.3f uA (misses by > 5 %%)" $pt $dev [expr {$pl*1e6}]] \
            [expr {abs($pl / 5e-6 - 1) > 0.05}]
    }
    incr j
}
test::done
