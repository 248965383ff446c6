# filter/hand.tcl: the hand analysis passes its own checks, writes its figures, scales
# with -gm, and its ladder-vs-gm-C check catches a planted 5 % capacitor fault. The rows that
# read it (filter/spec.tcl): ripple and stopband limits are the prototype's Ap and As target
# as filter/hand.tcl writes them; the ideal gm-C response sits at them (ripple = Ap passes at
# its limit), the unit-rounded one the rows read moves past them; the passband gain is -6.02 dB
# by synthesis (why filter.gain_pb has no hand view).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
set script [file join $root filter hand.tcl]
set outdir [test::dir filter_hand]


# 1. nominal run
set res1 [file join $outdir filter.res]
file delete $res1
lassign [test::run $script -out $res1] code out
test::ok "hand.tcl exits 0" [expr {$code == 0}] "exit $code: [lrange [split $out \n] end-3 end]"
test::ok "hand.tcl prints PASS and no failed check" \
    [expr {[string match "*hand.tcl: PASS*" $out] && ![string match "*CHECK FAIL*" $out]}]
test::ok "results file written" [file exists $res1]
if {[file exists $res1]} {
    set r [test::readres $res1]
    foreach k {proto.Ap_dB proto.As_dB proto.ws ladder.C1 ladder.L2 ladder.C5 gmc.C1_pF gmc.CL4_pF
               gmc.n_ota gmc.n_cap gmc.ctot_pF resp.ripple_dB resp.stop_dB resp.f3db_Hz
               sens.min_gmrout sens.max_tau_s} {
        test::ok "figure $k present" [dict exists $r $k]
    }
    if {[dict exists $r resp.ripple_dB] && [dict exists $r resp.f3db_Hz]} {
        test::ok "gm-C ripple equals Ap ([dict get $r resp.ripple_dB] vs [dict get $r proto.Ap_dB])" \
            [expr {abs([dict get $r resp.ripple_dB] - [dict get $r proto.Ap_dB]) < 0.002}]
        test::ok "gm-C -3 dB cutoff is 2 MHz ([dict get $r resp.f3db_Hz])" \
            [expr {abs([dict get $r resp.f3db_Hz] - 2e6) < 200}]
        test::ok "gm-C stopband equals As ([dict get $r resp.stop_dB] vs [dict get $r proto.As_dB])" \
            [expr {abs([dict get $r resp.stop_dB] - [dict get $r proto.As_dB]) < 0.05}]
        test::ok "seven OTAs, seven capacitors" \
            [expr {[dict get $r gmc.n_ota] == 7 && [dict get $r gmc.n_cap] == 7}]
    }
}

# 1b. the rows that read these figures
source [file join $root lib spec.tcl]
set rows [spec::load [file join $root filter spec.tcl]]
if {[file exists $res1]} {
    set r [test::readres $res1]
    set rip [dict get $rows filter.ripple]; set stb [dict get $rows filter.stopband]
    test::ok "filter.ripple's limit is the prototype's Ap ([spec::limit_text $rip] vs proto.Ap_dB [dict get $r proto.Ap_dB])" \
        [expr {[dict get $rip -max] == [dict get $r proto.Ap_dB] && [dict get $rip -min] eq ""}]
    test::ok "filter.stopband's limit is the prototype's As target ([spec::limit_text $stb] vs proto.As_target_dB [dict get $r proto.As_target_dB])" \
        [expr {[dict get $stb -min] == [dict get $r proto.As_target_dB] && [dict get $stb -max] eq ""}]
    test::ok "the rows read the unit-rounded response (hand.rounded.*)" \
        [expr {[dict get $rip -meas hand] eq "hand.rounded.ripple_dB" && [dict get $stb -meas hand] eq "hand.rounded.stop_dB"}]
    # ideal caps: ripple at Ap within 0.002 dB (at the limit: passes when not above it), stopband
    # 0.02 dB over the target (the prototype's edge rounded up to 1e-3)
    test::ok "ideal gm-C stopband [dict get $r resp.stop_dB] dB passes filter.stopband" [spec::passes $stb [dict get $r resp.stop_dB]]
    test::ok "ideal gm-C ripple [dict get $r resp.ripple_dB] dB within 0.002 dB of the limit" \
        [expr {abs([dict get $r resp.ripple_dB] - [dict get $rip -max]) < 0.002}]
    set rr [dict get $r rounded.ripple_dB]; set rs [dict get $r rounded.stop_dB]
    source [file join $root lib unmet.tcl]
    set ent [lindex [unmet::load [file join $root unmet.tcl]] 0]
    test::ok "unit-rounded ripple $rr dB / stopband $rs dB: both rows fail, and unmet.tcl lists them" \
        [expr {![spec::passes $rip $rr] && ![spec::passes $stb $rs] \
            && [dict exists $ent {filter.ripple hand hand}] && [dict exists $ent {filter.stopband hand hand}]}]
    test::ok "passband gain by synthesis: rounded [dict get $r rounded.gain_dB] dB = 20 log10(1/2) within 1e-3 dB" \
        [expr {abs([dict get $r rounded.gain_dB] - 20*log10(0.5)) < 1e-3 && abs([dict get $r resp.gain_dB] - 20*log10(0.5)) < 1e-3}]
    test::ok "filter.gain_pb has no hand view" [expr {[lsearch -glob [dict get $rows filter.gain_pb -at] hand:*] < 0}]
}

# 2. planted faults: a 5 % capacitor error must fail the 0.01 dB ladder-vs-gm-C check
foreach cap {C3 CL2} {
    set resp [file join $outdir filter_plant_$cap.res]
    lassign [test::run $script -plant $cap -out $resp] code out
    test::ok "planted +5 % on $cap: hand.tcl exits non-zero" [expr {$code != 0}] "exit $code"
    test::ok "planted +5 % on $cap: the ladder-vs-gm-C check is the one that fails" \
        [string match "*CHECK FAIL gm-C (floating C2, C4) matches the LC ladder*" $out]
}

# 3. -gm scales every capacitor in proportion (fc fixed) and -point writes 3-field lines (default Gm 10e-6 -> 20e-6)
set res3 [file join $outdir filter_gm20.res]
lassign [test::run $script -gm 20e-6 -point hand -out $res3] code out
test::ok "-gm 20e-6 run exits 0" [expr {$code == 0}] "exit $code"
if {[file exists $res3] && [file exists $res1]} {
    set d [dict create]
    set fh [open $res3 r]
    set three 1
    while {[gets $fh line] >= 0} {
        if {[llength $line] != 3 || [lindex $line 0] ne "hand"} { set three 0 } else { dict set d [lindex $line 1] [lindex $line 2] }
    }
    close $fh
    test::ok "-point hand writes 'hand name value' lines" $three
    set r [test::readres $res1]
    set ratio [expr {[dict get $d gmc.C3_pF] / [dict get $r gmc.C3_pF]}]
    test::ok "C3 doubles when Gm doubles (ratio [format %.6f $ratio])" [expr {abs($ratio - 2.0) < 1e-4}]
}
test::done
