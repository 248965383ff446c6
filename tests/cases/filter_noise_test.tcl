# filter/noise.tcl: output-noise hand analysis passes its integrator cross-check, and its
# figures agree with ngspice's noise analysis of the same ideal gm-C ladder (total and per
# OTA); a planted too-coarse grid (3 points per segment) is caught by the single-pole
# cross-check (non-zero exit).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root lib ngspice.tcl]
source [file join $root filter hand.tcl]
test::need hand
set script [file join $root filter noise.tcl]
set outdir [test::dir noise]
# the gm-C ladder of the hand analysis (capacitors, OTA Gm, cutoff), for the ngspice deck below
set h [dict get [ngspice::load [file join $env::run filter hand hand.res]] hand]
set gm [dict get $h gmc.gm_S]; set fc [dict get $h resp.f3db_Hz]

# 1. nominal run; T = 300.15 K, the temperature of ngspice's typical point (27 C) below
set res1 [file join $outdir noise.res]
lassign [test::run $script -gm $gm -fc $fc -T 300.15 -out $res1] code out
test::ok "noise.tcl exits 0" [expr {$code == 0}] "exit $code: [lrange [split $out \n] end-3 end]"
test::ok "noise.tcl prints PASS, no failed check" \
    [expr {[string match "*noise.tcl: PASS*" $out] && ![string match "*CHECK FAIL*" $out]}]
test::ok "results file written" [file exists $res1]
set r [expr {[file exists $res1] ? [test::readres $res1] : {}}]
foreach k {noise_pb_vrms noise_tot_vrms noise_density_100k dr_db nef fom_p_per_pole_hz} {
    test::ok "figure $k present" [dict exists $r $k]
}
# (NEF = 16/a, P/(N fc), the contributions' 100 % sum and the sqrt(NEF) scaling restate the
# script's inputs and normalisation; 0..100 MHz >= passband holds by construction: not tested)
if {[dict exists $r noise_pb_vrms]} {
    set pb [dict get $r noise_pb_vrms]
    # 20 log10(0.7 Vpp / 2 sqrt 2 / noise): the ladder's passband gain is 1/2 (1.4 Vpp in)
    set dr [expr {20*log10(0.7/2/sqrt(2)/$pb)}]
    test::ok "DR consistent with 0.7 Vpp out" [expr {abs($dr - [dict get $r dr_db]) < 0.01}]
}

# 2. The same ladder (gm-C capacitors of run/filter/hand/hand.res, 7 ideal OTAs of its Gm) in
# ngspice, each OTA's white noise current 4kT gamma NEF Gm from a resistor R = 1/(gamma NEF Gm)
# whose noise voltage a VCCS of 1/R turns into a current into the OTA's output node (so the
# node is not loaded). ngspice's noise analysis (its own solve and integral, 1 kHz..fc at
# 1000 points per decade; its log-log integral at 100 per decade is 0.5 % low across the
# passband-edge peaking) plus 0..1 kHz at the 1 kHz density is what noise.tcl calls passband
# noise. Measured: total within 0.01 %, each OTA's share within 0.02 points. 1 % (total) and
# 0.1 point (share) still catch a missing OTA (-6 %, 11 points) or a wrong 4kT (-29 %).
# One OTA's noise at a time: the other noise VCCSs set to 0.
# (Not compared: the schematic noise bench, stage sch_core. The hand model is white OTA noise
# only; there the kit's flicker noise still sets the density at 100 kHz (930 against 353 nV/rtHz)
# and the total is 1.7..1.9x the hand's over the CI points: no band where the model holds.)
proc gmc_deck {h gm fc nef} {
    set R [expr {1.0/(2.0/3*$nef*$gm)}]
    set c "Vin in 0 dc 0 ac 1\n"
    set i 0
    foreach o [hand::otas] {
        lassign $o name out cp cm
        incr i
        # nodal vccs drives its current into the output node; a SPICE G from 0 into out does
        append c "G$i 0 $out $cp $cm $gm\nRn$i a$i 0 $R\nGn$i 0 $out a$i 0 [expr {1.0/$R}]\n"
    }
    foreach {n a b} {C1 n1 0 C2 n1 n3 C3 n3 0 C4 n3 n5 C5 n5 0 CL2 nL2 0 CL4 nL4 0} {
        append c "$n $a $b [dict get $h gmc.${n}_pF]p\n"
    }
    set ctl "noise v(n5) vin dec 1000 1e3 $fc\nlet vn = onoise_total\necho @@R vn \$&vn\n"
    append ctl "setplot previous\nlet d0 = onoise_spectrum\[0\]\necho @@R d0 \$&d0\n"
    for {set i 1} {$i <= 7} {incr i} {
        for {set j 1} {$j <= 7} {incr j} { append ctl "alter gn$j gain = [expr {$i == $j ? 1.0/$R : 0}]\n" }
        append ctl "noise v(n5) vin dec 1000 1e3 $fc\nlet vn = onoise_total\necho @@R vn$i \$&vn\n"
    }
    return [dict get [ngspice::run -block tests -name noise_gmc -circuit $c -control $ctl] $corners::typical]
}
# passband noise (total and per-OTA percentages) of noise.tcl's results R against the deck's S
proc noise_cmp {r s} {
    set tot [expr {sqrt([dict get $s vn]**2 + 1e3*[dict get $s d0]**2)}]
    set sum 0.0; foreach i {1 2 3 4 5 6 7} { set sum [expr {$sum + [dict get $s vn$i]**2}] }
    set dp 0.0
    foreach i {1 2 3 4 5 6 7} {
        set p [expr {[dict exists $r noise_pct_ota$i] ? [dict get $r noise_pct_ota$i] : 0}]
        set dp [expr {max($dp, abs(100*[dict get $s vn$i]**2/$sum - $p))}]
    }
    return [list [expr {[dict get $r noise_pb_vrms]/$tot - 1}] $dp $tot]
}
if {[dict exists $r nef]} {
    set s [gmc_deck $h $gm $fc [dict get $r nef]]
    lassign [noise_cmp $r $s] e dp tot
    test::ok [format "passband noise %.2f uVrms within 1 %% of ngspice's %.2f uVrms (%+.3f %%)" \
        [expr {[dict get $r noise_pb_vrms]*1e6}] [expr {$tot*1e6}] [expr {$e*100}]] [expr {abs($e) < 0.01}]
    test::ok [format "each OTA's share within 0.1 point of ngspice's (worst %.3f)" $dp] [expr {$dp < 0.1}]
    # planted: noise.tcl with gamma 1 (not the deck's 2/3) must miss the deck's total
    lassign [test::run $script -gm $gm -fc $fc -T 300.15 -gamma 1 -out [file join $outdir noise_gamma.res]] code out
    lassign [noise_cmp [test::readres [file join $outdir noise_gamma.res]] $s] e
    test::ok [format "planted gamma 1 misses the 1 %% band (%+.1f %%)" [expr {$e*100}]] [expr {abs($e) >= 0.01}]
}

# 3. planted fault: a 3-point grid must fail the single-pole integrator cross-check
lassign [test::run $script -gm $gm -plant_grid 3 -out [file join $outdir noise_plant.res]] code out
test::ok "planted coarse grid: exit non-zero" [expr {$code != 0}] "exit $code"
test::ok "planted coarse grid: the single-pole cross-check fails" \
    [string match "*CHECK FAIL single-pole integral*" $out]
test::ok "planted coarse grid: no PASS printed" [expr {![string match "*noise.tcl: PASS*" $out]}]
test::done
