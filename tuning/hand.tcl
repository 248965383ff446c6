# Switched-capacitor tuning loops, hand analysis (thesis ch. III, eqs. 3.3-3.5):
# a replica OTA driven by Vb - Vgnd sources Gm*Vb into a node that a switched capacitor
# C_sc, clocked at fclk, drains by N*fclk*C_sc*Vb; an integrating amplifier (N-op for Vcn,
# P-op for Vcp) on C_int drives the control voltage until Gm = N*fclk*C_sc (N = 1 here: the
# filter is only 2 MHz, thesis 3.3). A passive RC after the integrator holds the ripple.
# Reads run/ota/hand/hand.res and run/filter/hand/hand.res.
# Vb = 0.4 V (was 0.2 V): the replica's chord must reach past the rectifier trickle offset
# T/Gm (~0.25 V, ota/hand.tcl), below which the N path of the OTA does not conduct.
# Usage: tclsh tuning/hand.tcl ?-fclk 10e6? ?-vb 0.4? ?-cint 10e-12? ?-iop 8e-6?
source [file join [file dirname [info script]] .. lib ngspice.tcl]

namespace eval tuning_hand {
    variable o
    array set o {-fclk 10e6 -vb 0.4 -cint 20e-12 -iop 8e-6 -fhold_ratio 30 -ron_ratio 10
                 -cload_clk 1e-12 -n_replica 2 -vdd 1.8}
}

proc tuning_hand::fig {block name} { ngspice::hand $block $name }

proc tuning_hand::main {argv} {
    variable o
    array set o [env::opts [array get o] $argv]
    stamp::write [file join $env::run tuning hand hand.stamp] hand
    set gm   [fig ota gm];    set kd [fig ota kd_n];  set iq [fig ota iq_typ]; set a [fig ota a]
    set nota [fig filter gmc.n_ota]
    set fc   [fig filter resp.f3db_Hz]
    set fclk $o(-fclk); set vb $o(-vb); set cint $o(-cint)
    # Gm = fclk * C_sc
    set csc [expr {$gm / $fclk}]
    # cutoff scales with Gm/C, hence with fclk: fclk range for 1.6..2.4 MHz
    set f16 [expr {$fclk * 1.6e6 / $fc}]; set f24 [expr {$fclk * 2.4e6 / $fc}]
    # switch: C_sc must settle in half a period to 1e-3 -> 7 time constants
    set ron_max [expr {1.0 / (2*$f24) / 7.0 / $csc}]
    # loop: dVc/dt = Vb (Gm(Vc) - fclk C_sc) / C_int; dGm/dVc = a Kd (eq. 2.20 restated)
    set kvc [expr {$a * $kd}]
    set tau [expr {$cint / ($vb * $kvc)}]
    # the RC hold adds a pole: loop gain wu/s * 1/(1 + s tau2); phase margin at crossover
    set tau2 [expr {$o(-fhold_ratio) / (2*3.14159265*$fclk)}]
    set wu [expr {1.0/$tau}]
    set wc [expr {sqrt((-1 + sqrt(1 + 4*($wu*$tau2)**2)) / 2) / $tau2}]
    set pm [expr {90 - atan($wc*$tau2)*180/3.14159265}]
    # ripple: one charge packet C_sc*Vb per period lands on C_int, then the RC hold at fclk/ratio
    set rip_int [expr {$csc * $vb / $cint}]
    set att [expr {1.0 / sqrt(1 + $o(-fhold_ratio)**2)}]
    set rip [expr {$rip_int * $att}]
    set dgm [expr {$rip * $kvc / $gm}]
    set spur_dbc [expr {20*log10($dgm / 2.0)}]
    set tsettle [expr {7*$tau + 7.0/(2*3.14159265*$fclk/$o(-fhold_ratio))}]
    # power: filter OTAs + replicas + two integrating amplifiers + clock drivers
    set p_ota [expr {($nota + $o(-n_replica)) * $iq * $o(-vdd)}]
    set p_op  [expr {2 * $o(-iop) * $o(-vdd)}]
    set p_clk [expr {4 * $o(-cload_clk) * $o(-vdd)**2 * $f24}]
    set ptot [expr {$p_ota + $p_op + $p_clk}]
    puts "== Tuning loops hand analysis (N = 1: Gm = fclk*C_sc)"
    puts [format "   Gm %.1f uA/V at fclk %.1f MHz -> C_sc = %.3f pF" [expr {$gm*1e6}] [expr {$fclk/1e6}] [expr {$csc*1e12}]]
    puts [format "   filter -3 dB %.3f MHz at that Gm; fclk for 1.6 / 2.4 MHz: %.2f / %.2f MHz (spur lands at %.1f..%.1f x fc, in the stopband)" \
        [expr {$fc/1e6}] [expr {$f16/1e6}] [expr {$f24/1e6}] [expr {$f16/1.6e6}] [expr {$f24/2.4e6}]]
    puts [format "   switch Ron <= %.0f ohm (C_sc settles 7 tau in a half period at %.2f MHz)" $ron_max [expr {$f24/1e6}]]
    puts [format "   loop: Vb = %.2f V, C_int = %.1f pF, dGm/dVc = %.1f uA/V2 -> tau = %.2f us; hold pole tau2 = %.2f us; phase margin %.0f deg; settle ~ %.1f us" \
        $vb [expr {$cint*1e12}] [expr {$kvc*1e6}] [expr {$tau*1e6}] [expr {$tau2*1e6}] $pm [expr {$tsettle*1e6}]]
    puts [format "   ripple on Vc: %.2f mV after the integrator, %.3f mV after the RC hold at fclk/%d; Gm ripple %.3g %% -> spur %.1f dBc at fclk" \
        [expr {$rip_int*1e3}] [expr {$rip*1e3}] $o(-fhold_ratio) [expr {$dgm*100}] $spur_dbc]
    puts [format "   power: %d OTAs x %.1f uA = %.3f mW, integrators %.3f mW, clock %.3f mW; total %.3f mW (requirement <= 1.0 mW, thesis 0.75 mW)" \
        [expr {int($nota + $o(-n_replica))}] [expr {$iq*1e6}] [expr {$p_ota*1e3}] [expr {$p_op*1e3}] [expr {$p_clk*1e3}] [expr {$ptot*1e3}]]
    set out [file join $env::run tuning hand]; file mkdir $out
    set f [open [file join $out hand.res] w]
    foreach {k v} [list vb $vb csc $csc fclk_nom $fclk fclk_16 $f16 fclk_24 $f24 ron_max $ron_max tau $tau \
        t_settle $tsettle phase_margin $pm ripple_vc $rip gm_ripple $dgm spur_dbc $spur_dbc p_ota $p_ota p_op $p_op \
        p_clk $p_clk p_total $ptot vdd $o(-vdd)] { puts $f [list hand $k $v] }
    close $f
}

if {[info exists argv0] && [file tail $argv0] eq "hand.tcl"} { tuning_hand::main $argv }
