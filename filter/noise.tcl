# filter/noise.tcl -- output noise and dynamic range of the hive-ladder gm-C filter
# (hand analysis, white OTA noise only).
#
#   tclsh filter/noise.tcl ?-gm G? ?-fc HZ? ?-s S? ?-nef NEF? ?-gamma G? ?-T K?
#                          ?-power W? ?-ppd N? ?-vpp V? ?-out FILE? ?-point P?
#                          ?-plant_grid N?
#
# The gm-C netlist (7 identical OTAs, ideal caps) comes from filter/hand.tcl, which is
# sourced for its procs (its main only runs when it is executed directly).
#
# Noise model: each OTA drives a white noise current into its output node,
#   i_n^2 = 4 k T gamma NEF Gm   (A^2/Hz),  gamma = 2/3.
# Default NEF: the OTA has 8 conducting composite transistors at the signal ground, each
# with gm = Gm/a (a = s/(1+s), the input divider of ota/hand.tcl), and each output branch
# is copied once by a mirror of equal gm:  NEF = 2*8/a.
# For every OTA output node the transimpedance Z(f) from a unit current injected there
# to the filter output n5 is solved with lib/nodal.tcl ({vsrc ref 1} + {vccs node 0 ref 0 1},
# signal input grounded), and |Z|^2 i_n^2 is integrated (trapezoid on a log grid,
# 1 kHz..fc and fc..100 MHz, -ppd points per decade; 0..1 kHz added as density(1 kHz) x
# 1 kHz).  Convergence is checked by doubling -ppd.
# Cross-check of the integrator (same grid): one OTA, diode connected, loaded by C:
#   band-limited closed form  (kT/C) gamma NEF (2/pi) atan(fmax/fp)  with fp = fc  (1 %)
#   full-band kT/C gamma NEF with the pole at fc/10 (tail above 100 MHz 0.13 %) (1 %)
# Options:
#   -gm G       OTA Gm (S); default: "gm" from run/ota/hand/hand.res, else 10e-6
#   -fc HZ      -3 dB cutoff, default 2e6         -s S     divider, default 0.33
#   -nef X      NEF (default 2*8/a)              -gamma   default 2/3
#   -T K        default 300                      -power W default p_total of run/tuning/hand (else 0.85e-3)
#   -vpp V      differential input amplitude (Vpp), default 1.4
#   -ppd N      grid points per decade, default 100
#   -out FILE   default run/filter/hand/noise.res; lines "P name value", P = -point (hand)
#   -plant_grid N  fault injection: N points per grid segment instead (e.g. 3); the
#               integrator cross-check must then fail
# Exit: 0 PASS, 1 a check failed, 2 usage.

set t0 [clock milliseconds]
set here [file dirname [file normalize [info script]]]
source [file join $here .. lib env.tcl]
source [file join $here hand.tcl]

namespace eval noise {
    variable k 1.380649e-23
    variable pi [expr {acos(-1.0)}]
    variable nfail 0
}

proc noise::check {what ok detail} {
    variable nfail
    if {$ok} { puts "   CHECK ok   $what ($detail)" } else { incr nfail; puts "   CHECK FAIL $what ($detail)" }
}

# gm-C capacitors (ideal, unrounded) for Gm and fc, from the procs of filter/hand.tcl
proc noise::design {Gm fc} {
    set n $hand::n; set Ap $hand::Ap
    set ws [expr {ceil([hand::min_ws $n $Ap $hand::As_target]*1000.0)/1000.0}]
    set proto [hand::elliptic $n $Ap $ws]
    set pl [hand::polys $proto]
    lassign [dict get $proto p] z2 z4
    set el [hand::choose_ladder $pl $z2 $z4]
    if {$el eq ""} { error "no realisable ladder" }
    set lcm [nodal::compile [hand::ladder_netlist $el]]
    set w3 [dict get [hand::metrics [list hand::h_norm $lcm] 1.0 $ws [expr {20.0*$ws}]] f3]
    set w0 [expr {2.0*$noise::pi*$fc/$w3}]
    set C0 [expr {$Gm/$w0}]
    set caps [dict create]
    foreach kk {C1 C2 C3 C4 C5} { dict set caps $kk [expr {[dict get $el $kk]*$C0}] }
    dict set caps CL2 [expr {[dict get $el L2]*$C0}]
    dict set caps CL4 [expr {[dict get $el L4]*$C0}]
    return $caps
}

# log grid a..b with ppd points per decade (at least 2 points), or exactly nfix points
proc noise::grid {a b ppd nfix} {
    if {$nfix > 0} { set m $nfix } else { set m [expr {max(2, int(ceil(log10($b/$a)*$ppd)) + 1)}] }
    hand::logspace $a $b $m
}
proc noise::trap {fs ys} {
    set s 0.0
    for {set i 1} {$i < [llength $fs]} {incr i} {
        set s [expr {$s + ([lindex $fs $i]-[lindex $fs $i-1])*([lindex $ys $i]+[lindex $ys $i-1])/2.0}]
    }
    return $s
}
# |Z|^2 from a unit current into node inj to node out, compiled netlist cm with the
# injection pair already added
proc noise::z2 {cm out f} { set v [dict get [nodal::solvec $cm $f] $out]; expr {[cmath::abs $v]**2} }
proc noise::inject {nl node} {
    concat $nl [list {vsrc ref 1.0} [list vccs $node 0 ref 0 1.0]]
}
# integrate |Z|^2 (V^2/Hz per A^2/Hz) over 0..fc and fc..fmax; returns {pb above}
proc noise::integrate {cm out fc flo fmax ppd nfix} {
    set g1 [grid $flo $fc $ppd $nfix]; set g2 [grid $fc $fmax $ppd $nfix]
    set y1 [lmap f $g1 { z2 $cm $out $f }]
    set y2 [lmap f $g2 { z2 $cm $out $f }]
    set pb [expr {[trap $g1 $y1] + $flo*[lindex $y1 0]}]
    list $pb [trap $g2 $y2]
}

proc noise::main {argv} {
    variable k; variable pi; variable nfail
    set root [file normalize [file join $::here ..]]
    # defaults from the other hand analyses when they have run: the OTA's Gm and divider
    # factor a (ota/hand.tcl), the power of filter plus tuning (tuning/hand.tcl)
    set dflt [dict create gm 10e-6 a [expr {0.33/1.33}] p_total 0.85e-3]
    foreach f [list [file join $env::run ota hand hand.res] [file join $env::run tuning hand hand.res]] {
        if {![file exists $f]} continue
        set fh [open $f r]
        while {[gets $fh line] >= 0} {
            if {[llength $line] == 3 && [dict exists $dflt [lindex $line 1]]} { dict set dflt [lindex $line 1] [lindex $line 2] }
        }
        close $fh
    }
    set adef [dict get $dflt a]
    array set o [list -gm [dict get $dflt gm] -fc 2e6 -s [expr {$adef/(1.0-$adef)}] -nef "" -gamma [expr {2.0/3.0}] -T 300.0 \
        -power [dict get $dflt p_total] -vpp 1.4 -ppd 100 -out [file join $env::run filter hand noise.res] \
        -point hand -plant_grid 0]
    array set o [env::opts [array get o] $argv]
    stamp::write [stamp::of $o(-out)] $o(-point)
    set Gm [expr {double($o(-gm))}]; set fc [expr {double($o(-fc))}]; set T [expr {double($o(-T))}]
    set gamma [expr {double($o(-gamma))}]
    set a [expr {$o(-s)/(1.0+$o(-s))}]
    set nef [expr {$o(-nef) eq "" ? 2.0*8.0/$a : double($o(-nef))}]
    set flo 1e3; set fmax 100e6; set ppd $o(-ppd); set nfix $o(-plant_grid)
    set Sin [expr {4.0*$k*$T*$gamma*$nef*$Gm}]
    set N 5

    puts "== filter/noise.tcl: output noise of the gm-C ladder (white OTA noise)"
    puts [format "   Gm = %.4g uS, fc = %.3f MHz, T = %.1f K, gamma = %.4f, a = s/(1+s) = %.4f (s = %s)" \
        [expr {$Gm*1e6}] [expr {$fc/1e6}] $T $gamma $a $o(-s)]
    puts [format "   NEF = %.3f%s;  i_n^2 = 4kT gamma NEF Gm = %.4e A^2/Hz per OTA (%.3f pA/rtHz)" \
        $nef [expr {$o(-nef) eq "" ? " (2*8/a)" : " (given)"}] $Sin [expr {sqrt($Sin)*1e12}]]
    if {$nfix > 0} { puts "   PLANTED FAULT: $nfix points per grid segment" }
    set grid_desc [expr {$nfix > 0 ? "$nfix pts/segment" : "$ppd pts/decade"}]

    # ---------------------------------------------------------------- integrator cross-check
    puts ""
    puts "-- integrator cross-check: one diode-connected OTA loaded by C (same grid, $grid_desc)"
    foreach {tag fp full} [list band $fc 0 full [expr {$fc/10.0}] 1] {
        set C [expr {$Gm/(2.0*$pi*$fp)}]
        set cm [nodal::compile [inject [list [list vccs x 0 0 x $Gm] [list cap x 0 $C]] x]]
        lassign [integrate $cm x $fp $flo $fmax $ppd $nfix] i1 i2
        set num [expr {$Sin*($i1+$i2)}]
        set ktc [expr {$k*$T/$C*$gamma*$nef}]
        set ref [expr {$full ? $ktc : $ktc*(2.0/$pi)*atan($fmax/$fp)}]
        set err [expr {$num/$ref - 1.0}]
        puts [format "   pole %.3f MHz, C = %.4f pF: integral %.5e V^2, %s %.5e V^2, error %+.4f %%" \
            [expr {$fp/1e6}] [expr {$C*1e12}] $num \
            [expr {$full ? "kT/C*gamma*NEF" : "band-limited closed form"}] $ref [expr {100*$err}]]
        check "single-pole integral ($tag) within 1 %" [expr {abs($err) < 0.01}] [format "%+.4f %%" [expr {100*$err}]]
    }

    # ---------------------------------------------------------------- filter
    set caps [design $Gm $fc]
    set gms [lrepeat 7 $Gm]
    set base [hand::gmc_netlist $caps $gms]
    lset base 0 {vsrc in 0.0}                       ;# signal input grounded
    # signal gain check at 1 kHz (for the DR figure)
    set scm [nodal::compile [hand::gmc_netlist $caps $gms]]
    set g0 [cmath::abs [dict get [nodal::solvec $scm 1e3] n5]]
    puts ""
    puts [format "-- gm-C filter (ideal caps): C1..C5 %s pF, CL2 %.4f, CL4 %.4f pF; passband gain %.4f dB" \
        [join [lmap kk {C1 C2 C3 C4 C5} {format %.4f [expr {[dict get $caps $kk]*1e12}]}] /] \
        [expr {[dict get $caps CL2]*1e12}] [expr {[dict get $caps CL4]*1e12}] [expr {20*log10($g0)}]]

    set results {}
    foreach mult {1 2} {
        set pbs {}; set abs_ {}; set d100 0.0
        foreach ot [hand::otas] {
            set node [lindex $ot 1]
            set cm [nodal::compile [inject $base $node]]
            lassign [integrate $cm n5 $fc $flo $fmax [expr {$ppd*$mult}] $nfix] i1 i2
            lappend pbs [expr {$Sin*$i1}]; lappend abs_ [expr {$Sin*$i2}]
            if {$mult == 1} { set d100 [expr {$d100 + $Sin*[z2 $cm n5 1e5]}] }
        }
        dict set results $mult [list $pbs $abs_ $d100]
        if {$nfix > 0} break
    }
    lassign [dict get $results 1] pbs abv d100
    set pb [tcl::mathop::+ {*}$pbs]
    set tot [expr {$pb + [tcl::mathop::+ {*}$abv]}]
    if {[dict exists $results 2]} {
        lassign [dict get $results 2] pbs2 abv2
        set pb2 [tcl::mathop::+ {*}$pbs2]; set tot2 [expr {$pb2 + [tcl::mathop::+ {*}$abv2]}]
        set conv [expr {max(abs($pb2/$pb-1), abs($tot2/$tot-1))}]
        puts [format "   convergence: %d -> %d pts/decade changes the noise power by %.2e (pb) / %.2e (total)" \
            $ppd [expr {2*$ppd}] [expr {$pb2/$pb-1}] [expr {$tot2/$tot-1}]]
        check "integral converged (doubling the grid changes it < 0.1 %)" [expr {$conv < 1e-3}] [format "%.2e" $conv]
    }
    set vpb [expr {sqrt($pb)}]; set vtot [expr {sqrt($tot)}]
    puts ""
    puts "   OTA   out   pb noise (uVrms)  % of pb   0..100M (uVrms)  % of total"
    set i 0
    set pcts {}
    foreach ot [hand::otas] p $pbs q $abv {
        incr i
        set pt [expr {$p+$q}]
        lappend pcts [expr {100*$p/$pb}]
        puts [format "   OTA%d  %-4s  %12.2f   %8.2f   %12.2f   %8.2f" $i [lindex $ot 1] \
            [expr {sqrt($p)*1e6}] [expr {100*$p/$pb}] [expr {sqrt($pt)*1e6}] [expr {100*$pt/$tot}]]
    }
    set vsig [expr {$o(-vpp)*$g0/2.0/sqrt(2.0)}]
    set dr [expr {20*log10($vsig/$vpb)}]
    set fom1 [expr {$o(-power)/($N*$fc)}]
    set drlin [expr {pow(10.0, $dr/10.0)}]
    set fom2 [expr {$fom1/$drlin}]
    puts ""
    puts [format "   output noise, passband 0..%.3g MHz   : %.2f uVrms" [expr {$fc/1e6}] [expr {$vpb*1e6}]]
    puts [format "   output noise, 0..100 MHz          : %.2f uVrms" [expr {$vtot*1e6}]]
    puts [format "   output noise density at 100 kHz   : %.2f nV/rtHz" [expr {sqrt($d100)*1e9}]]
    puts [format "   signal: %.2f Vpp diff in x %.4f = %.4f Vpp out = %.4f Vrms" $o(-vpp) $g0 [expr {$o(-vpp)*$g0}] $vsig]
    puts [format "   dynamic range (passband noise)    : %.2f dB" $dr]
    puts [format "   P/(N fc) = %.4g W / (%d x %.3g Hz) = %.4e J per pole" $o(-power) $N $fc $fom1]
    puts [format "   P/(N fc DR) with DR as a power ratio 10^(DR/10) = %.4e: %.4e J" $drlin $fom2]

    set res [list noise_pb_vrms [format %.6e $vpb] noise_tot_vrms [format %.6e $vtot] \
        noise_density_100k [format %.6e [expr {sqrt($d100)}]] dr_db [format %.4f $dr] \
        nef [format %.5f $nef] fom_p_per_pole_hz [format %.6e $fom1] fom_p_per_pole_hz_dr [format %.6e $fom2]]
    set i 0
    foreach p $pcts { incr i; lappend res noise_pct_ota$i [format %.3f $p] }
    lappend res noise.nfail $nfail
    file mkdir [file dirname $o(-out)]
    set fh [open $o(-out) w]
    foreach {kk v} $res { puts $fh "$o(-point) $kk $v" }
    close $fh
    puts "   wrote $o(-out)"
    puts [format "   run time %.1f s" [expr {([clock milliseconds]-$::t0)/1000.0}]]
    if {$nfail} { puts "noise.tcl: FAIL ($nfail check(s) failed)"; exit 1 }
    puts "noise.tcl: PASS"
}

noise::main $argv
