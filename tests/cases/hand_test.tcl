# Hand analysis checks against figures the hand analyses do not compute themselves:
# the device table (devices/sqlaw.tcl, stage hand) holds at all 45 PVT points and predicts the
# drain current of an independent operating-point deck; the OTA's N/P Gm equality (2.26)
# closes and fails on a planted Vcp error; ota/hand.tcl's Vcn/Vcp for the target Gm match the
# OTA bench's simulated ones (stage sch_ota) and a planted wrong device misses them.
# (The tuning hand analysis's fclk = Gm/C_sc and fclk range restate Gm and the cutoff by
# construction: not tested here; the simulated cutoff against fclk is the core bench's tune.res.)
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root lib ngspice.tcl]
test::need hand
test::need sch_ota
set dir [test::dir hand]
set ci [corners::set_of ci]

set res [ngspice::load [file join $env::run devices sch sqlaw.res]]
test::ok "45 points with figures" [expr {[dict size $res] == 45}]
set nerr 0; dict for {pt f} $res { if {[dict exists $f __error__]} { incr nerr } }
test::ok "no errored point" [expr {$nerr == 0}]
set vt_ss [dict get $res ss_-40_1.71 vt_nfet_01v8_lvt_L1_b0]; set vt_ff [dict get $res ff_125_1.89 vt_nfet_01v8_lvt_L1_b0]
test::ok "Vt slow/cold > fast/hot ($vt_ss > $vt_ff)" [expr {$vt_ss > $vt_ff}]

# 1. The table's Vt and K' (a chord of sqrt(ID) over a VGS sweep) against the drain current of
# a separate deck: one diode-connected W 5 L 1 device of each OTA type at a fixed bias, |VGS|
# 0.68 V (n) and 0.70 V (p), overdrives inside the chord's current range where the table claims
# the square law. Measured: within 3.1 % at the CI points (the pfet's sqrt(ID) bends between the
# chord ends). 5 %: a 10 mV Vt error moves the prediction by ~8 %, a K' factor-2 error by 50 %+.
set id [ngspice::run -block tests -name hand_id -points $ci \
    -circuit "Vdd vdd 0 {vdd}\nVdn dn 0 0.68\nXMn dn dn 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=1\nVdp dp 0 {vdd-0.70}\nXMp dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1\n" \
    -control "op\nlet idn = abs(i(vdn))\nlet idp = abs(i(vdp))\necho @@R idn \$&idn\necho @@R idp \$&idp"]
# square-law ID from the table at point pt, |VGS| vgs; dvt: a planted Vt error
proc sqlaw_id {res pt dev vgs {dvt 0}} {
    set vt [expr {[dict get $res $pt vt_${dev}_L1_b0] + $dvt}]
    return [expr {[dict get $res $pt kp_${dev}_L1_b0] / 2 * 5 * ($vgs - $vt)**2}]
}
foreach pt $ci {
    foreach {dev k vgs} {nfet_01v8_lvt idn 0.68 pfet_01v8_lvt idp 0.70} {
        set sim [expr {[dict exists $id $pt $k] ? [dict get $id $pt $k] : 1e-30}]
        set e [expr {[sqlaw_id $res $pt $dev $vgs] / $sim - 1}]
        test::ok [format "%s %s: table predicts ID %.2f uA within 5 %% (%+.1f %%)" $pt $dev [expr {$sim*1e6}] [expr {$e*100}]] \
            [expr {abs($e) < 0.05}]
    }
}
# planted: the table's nfet Vt 10 mV high must miss the simulated ID at typical
set e [expr {[sqlaw_id $res $corners::typical nfet_01v8_lvt 0.68 0.01] / [dict get $id $corners::typical idn] - 1}]
test::ok [format "planted Vt + 10 mV misses the 5 %% band (%+.1f %%)" [expr {$e*100}]] [expr {abs($e) >= 0.05}]

# 2. N/P equality (2.26), and a planted Vcp error that it must catch (each run writes its own
# results file here: the stage's run/ota/hand/hand.res stays as it is)
lassign [test::run [file join $root ota hand.tcl] -out [file join $dir hand.res]] code out
test::ok "ota/hand.tcl: N/P equality closes" [expr {$code == 0 && [regexp {2.26 error ([0-9.e+-]+)} $out -> e] && $e < 1e-6}] $out
set nominal $out
lassign [test::run [file join $root ota hand.tcl] -plant_vcp 0.02 -out [file join $dir plant_vcp.res]] code out
test::ok "planted 20 mV Vcp error fails the equality check" [expr {$code != 0}] [lindex [split $out \n] end]

# 3. Hand Vcn/Vcp for the target Gm (the corner table ota/hand.tcl prints) against the OTA
# bench's tuned vcn/vcp on the schematic at the CI points. Measured: the square law with the
# table's figures puts Vcn 42..63 mV above the bench's, Vcp 27..47 mV either side. 0.1 V is
# under half of what a wrong device (nfet_01v8 for the lvt NMOS: +0.22 V on Vcn), the thesis
# divider (s = 1: +0.19 V) or twice the Gm at the same sizing (+0.19 V) moves it. (ota/hand.tcl
# -gm 2x is no fault here: it resizes Kd with Gm, and its Vcn stays the same.)
set sim [ngspice::load [file join $env::run ota sch ota.res]]
proc hand_vc {out pt} {
    set row [lsearch -inline [split $out \n] "$pt *"]
    return [list [lindex $row 4] [lindex $row 5]]
}
proc vc_err {out sim} {
    set worst 0
    foreach pt [corners::set_of ci] {
        lassign [hand_vc $out $pt] vcn vcp
        foreach {k h} [list vcn $vcn vcp $vcp] {
            if {![string is double -strict $h] || ![dict exists $sim $pt $k]} { return 9 }
            set worst [expr {max($worst, abs($h - [dict get $sim $pt $k]))}]
        }
    }
    return $worst
}
set e [vc_err $nominal $sim]
test::ok [format "hand Vcn/Vcp within 0.1 V of the OTA bench's at the CI points (worst %.3f V)" $e] [expr {$e < 0.1}]
lassign [test::run [file join $root ota hand.tcl] -devn nfet_01v8 -out [file join $dir plant_devn.res]] code out
set e [vc_err $out $sim]
test::ok [format "planted wrong NMOS (nfet_01v8) misses them (worst %.3f V)" $e] [expr {$e >= 0.1}]
test::done
