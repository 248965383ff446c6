# r2r OTA hand analysis: the degenerated native pair with a level-shifted twin and a CM
# handover on the source midpoint (r2r/sizes.tcl), from square-law and weak-inversion
# equations with the device figures devices/sqlaw.tcl measured at every PVT point
# ($env::run/devices/sch/sqlaw.res). Writes $env::run/r2r/hand/hand.res (point "hand").
#
# Device equations (one model for every MOSFET that has a measured slope factor n, the
# native nfet_03v3_nvt and pfet_01v8_lvt; the others square law):
#   I(v) = Is ln^2(1 + exp(v/(2 n Ut))),  Is = 2 K' W/L (n Ut)^2,  v = VGS - V0
#     (the EKV interpolation: I = K'W/L v^2/2 in strong inversion, Is exp(v/(n Ut)) in weak)
#   gm = 2 I / (n Ut (1 + sqrt(1 + 4 I/Is))),   Vdsat = max(sqrt(2 I/(K' W/L)), 4 Ut)
#   V0 = Vt of the nearest measured L, moved so that the model meets the measured VGS at 5 uA
#     (vgs5u_*, sqlaw's extra bench device); body effect eta = dVt/dVSB = the chord of Vt over
#     VSB 0..0.45 V; lambda = the nearest measured length's, scaled by Lmeas/L; a device's
#     current at |VDS| is I(v) (1 + lambda (|VDS| - 0.9)) (sqlaw measures lambda at 0.9 V);
#   gds of the output devices (section 5: MP, MC, ME, MM2C, MM2, at |VDS| 0.07..0.7 V) = ID x the
#     gds/ID of sqlaw's low-|VDS| mirror copies (lamlo_*) at the device's |VDS| and ID/(W/L)
#     (gdsi); with -simop 1 (default) the report sets the schematic's operating point beside them
#     when the run root holds r2r/bench.tcl's results (its vt at typical) and netlist.
# Circuit equations:
#   pair     vd = VGS(It + i) - VGS(It - i) + (1 + eta) R i;  Gm_pair = 2/((1 + eta) R + 2/gm)
#   fold     Ip(VDD - d) - It - i = Ic(d) + Idump(d): MP (square law, triode below Vov) feeds
#            the steering pair MC (gate vt, drain e) / MD (gate vtr, drain 0) at node d;
#            out = Ic(side 2) - Ic(side 1), Gm = w' Gm_pair, w' = -dIc/di
#   shift    vf = v + |VGS(MF)|, vb = vf - (Id - Ir) RS; the loop holds m at vref, so
#            vref = I RV - VGS_nat(MRF, 1 uA), vhand = vref + VGS_nat(It, VSB = vref) ~ I RV (the
#            follower's current density is the pair's); k = r_load/(RS + r_load + 1/gmF)
#   top      the direct path's high input stays saturated while v <= s + VGS(It + i_peak), s = d - Vdsat
#            (conservative: a degenerated device keeps its current a little into triode)
# CHECK lines are findings of the design (counted at the end); the exit status is 0 unless a
# device figure is missing. Usage: tclsh r2r/hand.tcl ?-gm 10e-6? ?-swing 0.35? ?-cm {0.2 1.6}? ?-simop 1?
# (Iq and Rout at the signal ground, CM = out = VDD/2; the shifted path at the bottom CM)
source [file join [file dirname [file normalize [info script]]] .. lib ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] .. devices sqlaw.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]
source [file join [file dirname [file normalize [info script]]] hand_report.tcl]

namespace eval r2r_hand {
    # -cm: the requirement's input CM range (the shifted path's Gm is taken at its bottom)
    variable o; array set o {-gm 10e-6 -swing 0.35 -cm {0.2 1.6} -simop 1}
    variable res; variable pt; variable T; variable nfail 0
    # who mirrors whom (the netlist's bias tree): NMOS copies of MN0 (ib), PMOS copies of MP0
    variable nmir {MN1 MT1 MT2 MK1 MK2 MDT MNR MNC MRS}
    variable fetd {}; variable resd {}
    foreach {n m W L nf role} $r2r_sizes::fets { dict set fetd $n [list $m $W $L $nf] }
    foreach {n W L role} $r2r_sizes::res { dict set resd $n [list $W $L] }
}

proc r2r_hand::check {what ok detail} {
    variable nfail
    if {$ok} { puts "   CHECK ok   $what ($detail)" } else { incr nfail; puts "   CHECK FAIL $what ($detail)" }
}
source [file join [file dirname [file normalize [info script]]] hand_devices.tcl]

# --- pair: vd = v(It + i) - v(It - i) + (1 + eta) R i, by bisection on i ------------------
# c holds the pair's constants: nun = n Ut (0: the square-law pair), isn = 2 beta (n Ut)^2, bn
proc r2r_hand::pair_i {c vd} {
    dict with c {}
    set lo 0.0; set hi [expr {$It*(1 - 1e-12)}]
    for {set k 0} {$k < 44} {incr k} {
        set i [expr {($lo + $hi)/2}]; set a [expr {$It + $i}]; set b [expr {$It - $i}]
        if {$sl} { set dv [expr {sqrt(2*$a/$bn) - sqrt(2*$b/$bn)}] } else {
            set xa [expr {sqrt($a/$isn)}]; set xb [expr {sqrt($b/$isn)}]
            set dv [expr {2*$nun*(($xa > 30 ? $xa : log(exp($xa) - 1)) - log(exp($xb) - 1))}]
        }
        if {$dv + (1 + $eta)*$R*$i > $vd} { set hi $i } else { set lo $i }
    }
    expr {($lo + $hi)/2}
}
proc r2r_hand::pair_eps {c vmax} {
    set g0 [expr {2*[pair_i $c 1e-4]/1e-4}]; set e 0
    for {set k 1} {0.02*$k <= $vmax + 1e-9} {incr k} {
        set vd [expr {0.02*$k}]; set e [expr {max($e, abs(2*[pair_i $c $vd] - $g0*$vd)/($g0*$vd))}]
    }
    return $e
}
# --- fold and steering: one side, the pair drawing It + i from d --------------------------
# MP: Ip0 (1 + lamP (Vsd - VsgP0)), times 1 - (1 - Vsd/Vov)^2 below Vov (square-law triode);
# MC/MD: I(Vsg - V0c - etac (VDD - d)) (1 + lamc (Vsd - 0.9)); returns {d Ic Idump}
proc r2r_hand::ip {c vsd} {
    dict with c {}
    set t [expr {$vsd < $vovP ? 1 - (1 - $vsd/$vovP)**2 : 1}]
    expr {$Ip0 * (1 + $lamP*($vsd - $vsgP0)) * max($t, 0)}
}
proc r2r_hand::fold {c vt i} {
    dict with c {}
    set lo 0.0; set hi $vdd; set need [expr {-$It - $i}]
    for {set k 0} {$k < 38} {incr k} {
        set d [expr {($lo + $hi)/2}]; set vsd [expr {$vdd - $d}]; set th [expr {$v0c + $etac*$vsd}]
        set yc [expr {($d - $vt - $th)/(2*$nuc)}]; set yd [expr {($d - $vtr - $th)/(2*$nuc)}]
        set ic [expr {$isc*($yc > 30 ? $yc : log(1 + exp($yc)))**2 * max(0.05, 1 + $lamc*($d - $e - 0.9))}]
        set id [expr {$isc*($yd > 30 ? $yd : log(1 + exp($yd)))**2 * max(0.05, 1 + $lamc*($d - 0.9))}]
        set t [expr {$vsd < $vovP ? max(0, 1 - (1 - $vsd/$vovP)**2) : 1}]
        if {$ic + $id - $Ip0*(1 + $lamP*($vsd - $vsgP0))*$t > $need} { set hi $d } else { set lo $d }
    }
    list $d $ic $id
}
proc r2r_hand::wss {c vt} {
    set h [expr {1e-3*[dict get $c It]}]
    expr {([lindex [fold $c $vt [expr {-$h}]] 1] - [lindex [fold $c $vt $h] 1]) / (2*$h)}
}
# the vt at which Gm = w'(vt) Gm_pair equals gm (w' falls as vt rises); "" when out of 0..VDD
proc r2r_hand::vt_for {c gm} {
    set need [expr {$gm / [dict get $c gmp]}]; set lo 0.0; set hi [dict get $c vdd]
    if {[wss $c $lo] < $need || [wss $c $hi] > $need} { return "" }
    for {set k 0} {$k < 26} {incr k} {
        set v [expr {($lo + $hi)/2}]
        if {[wss $c $v] > $need} { set lo $v } else { set hi $v }
    }
    expr {($lo + $hi)/2}
}
proc r2r_hand::out {c vt i} { expr {[lindex [fold $c $vt [expr {-$i}]] 1] - [lindex [fold $c $vt $i] 1]} }
# --- one PVT point: every DC figure ------------------------------------------------------
proc r2r_hand::point {p} {
    variable pt $p; variable T; variable o
    lassign [corners::parse $p] pr tc vdd
    set T [expr {$tc + 273.15}]; set sw $o(-swing)
    set R [expr {[rval RDA] + [rval RDB]}]; set RS [rval RS1]; set RV [rval RV]
    set It [cur MT1]; set Ims [cur MS1]; set Id [cur MK1]; set Iv [cur MPV]; set Ip0 [cur MP1]
    lassign [dv MA1] mn W L; set eta [eta $mn $L]; set gmn [gm MA1 $It]
    set gmp [expr {2/((1 + $eta)*$R + 2/$gmn)}]
    set nun [nut $mn]
    set c [dict create vdd $vdd mn $mn bn [beta MA1] It $It R $R eta $eta sl 0 gmp $gmp nun $nun isn [expr {2*[beta MA1]*$nun*$nun}]]
    # 1. pair: eps over |vd| <= 2 swing (the EKV pair and the square-law pair), i_peak
    set eps [pair_eps $c [expr {2*$sw}]]; set eps_sl [pair_eps [dict replace $c sl 1] [expr {2*$sw}]]
    set ipk [pair_i $c [expr {2*$sw}]]
    # 2. level shift, handover, window
    # vref = r - VGS(MRF): the native follower (1 uA, its body at vss) off r = 1 uA x RV
    set vdt [vdsat MT1 $It]; set vref [expr {$Iv*$RV}]
    foreach k {1 2 3 4} { set vref [expr {$Iv*$RV - [vgs MRF $Iv $vref]}] }
    set vhand [expr {$vref + [vgs MA1 $It $vref]}]
    set If $Ims; foreach k {1 2 3} { set vgp [vgs MF1 $If]; set If [expr {$Ims - min($Id, $vgp/$RS)}] }
    set top [expr {$vdd - [vdsat MS1 $Ims] - $vgp}]
    set low [expr {$vdt + [vgs MA1 [expr {$It - $ipk}] $vdt]}]
    set wlo [expr {$low + $sw}]; set whi [expr {$top - $sw}]
    # 3. shifted path at CM 0.2: vb held at vref + VGS(It); RS carries (vf - vb)/RS = Id - Ir
    set vb [expr {$vref + [vgs MB1 $It $vref]}]; set If $Ims
    foreach k {1 2 3 4 5} {
        set vf [expr {[lindex $o(-cm) 0] + [vgs MF1 $If]}]; set ish [expr {min($Id, max(0, ($vf - $vb)/$RS))}]; set If [expr {$Ims - $ish}]
    }
    set Ir [expr {$Id - $ish}]; set rl [expr {1/(1/[rcas MK1 MKC1 $Id] + 1/[rcas MQS1 MQC1 $Ir])}]; set gmf [gm MF1 $If]
    set af [expr {$gmf/($gmf + [lamd MF1]*$If + [lamd MS1]*$Ims + 1/($RS + $rl))}]
    set kr [expr {$rl/($RS + $rl + 1/$gmf)}]
    # 4. fold and steering: vtr, vcp diodes; e from ME at the quiescent Ic (iterated)
    set vsgP0 [vgs MP0 [cur MN1]]; set vtr [expr {$vdd - [vgs MTR [cur MNR]]}]
    set vcp [expr {$vdd - [vgs MPC [cur MNC]]}]; set vcn [vgs MNN [cur MPN]]
    lassign [dv MC1] mc Wc Lc
    dict set c vtr $vtr; dict set c Ip0 $Ip0; dict set c lamP [lamd MP1]; dict set c vsgP0 $vsgP0
    dict set c vovP [expr {sqrt(2*$Ip0/[beta MP1])}]; dict set c mc $mc; dict set c bc [beta MC1]
    dict set c v0c [v0 MC1]; dict set c etac [eta $mc $Lc]; dict set c lamc [lamd MC1]
    dict set c nuc [nut $mc]; dict set c isc [expr {2*[beta MC1]*[nut $mc]**2}]
    set Ic [expr {($Ip0 - $It)/2}]; set vt ""
    foreach k {1 2 3} {
        set e [expr {$vcp + [vgs ME1 $Ic 0.3]}]
        foreach j {1 2 3} { set e [expr {$vcp + [vgs ME1 $Ic [expr {$vdd - $e}]]}] }
        dict set c e $e
        if {[set vt [vt_for $c $o(-gm)]] eq ""} break
        lassign [fold $c $vt 0] d Ic Idp
    }
    set r [dict create pt $p vdd $vdd R $R RS $RS It $It gmn $gmn eta $eta gmp $gmp eps $eps eps_sl $eps_sl ipk $ipk \
        vgp [vgs MF1 $Ims] top $top low $low wlo $wlo whi $whi win [expr {$whi >= $wlo}] vref $vref vhand $vhand \
        inwin [expr {$vhand >= $wlo && $vhand <= $whi}] stail [expr {$vref - $ipk*$R/2 - $vdt}] \
        vb02 $vb Ir02 $Ir If02 $If rl $rl gmf $gmf af $af k $kr ratio [expr {$af*$kr}] vtr $vtr vcp $vcp vcn $vcn e $e vt $vt]
    if {$vt eq ""} { return $r }
    # tuning: quiescent split, the 0.8/1.2 x points, MC saturation at the lowest vt
    set vsd [expr {$vdd - $d}]; set Ipq [ip $c $vsd]; set I0 [expr {$Ic + $Idp}]; set ws [wss $c $vt]
    set vt08 [vt_for $c [expr {0.8*$o(-gm)}]]; set vt12 [vt_for $c [expr {1.2*$o(-gm)}]]
    set n08 [expr {0.8*$o(-gm)/$gmp}]; set n12 [expr {1.2*$o(-gm)/$gmp}]
    set reach [expr {$vt08 ne "" && $vt12 ne "" && $n08 >= 0.1 && $n12 <= 0.9}]
    set vt0c [expr {[v0 MC1] + [eta $mc $Lc]*$vsd}]
    set mcsat [expr {$vt12 eq "" ? -1 : $vt12 + $vt0c - $e}]
    # the direct path's top input: the side carrying It + i_peak (its d lowest) at its saturation edge
    set Ih [expr {$It + $ipk}]; set sh [expr {[lindex [fold $c $vt $ipk] 0] - [vdsat MA1 $Ih]}]
    set vtopd [expr {$sh + [vgs MA1 $Ih $sh]}]
    # split and total linearity at vt
    set es [expr {abs([out $c $vt $ipk] - 2*$ws*$ipk)/(2*$ws*$ipk)}]
    set g0 [expr {[out $c $vt [pair_i $c 1e-4]]/1e-4}]; set et 0
    for {set k 1} {0.02*$k <= 2*$sw + 1e-9} {incr k} {
        set v [expr {0.02*$k}]; set et [expr {max($et, abs([out $c $vt [pair_i $c $v]] - $g0*$v)/($g0*$v))}]
    }
    # 5. output resistance and swing (ME and the mirror at Ic): every gds from sqlaw's low-|VDS|
    #    figures at the device's |VDS| here (out at VDD/2) and its current density
    set g2 [expr {$vcn - [vgs MM2C $Ic 0]}]; foreach j {1 2 3} { set g2 [expr {$vcn - [vgs MM2C $Ic $g2]}] }
    set bm [beta MM2]; set m2sat [expr {$g2 >= [vdsat MM2 $Ic]}]
    set vo [expr {$vdd/2}]
    set vdsC [expr {$d - $e}]; set vdsE [expr {$e - $vo}]; set vdsMC [expr {$vo - $g2}]; set vdsM2 $g2
    set gdsM2 [expr {[gdsi MM2 $Ic $vdsM2]*$Ic}]
    set gmM1 [expr {$m2sat ? [gm MM1 $Ic] : $bm*$g2}]
    set gmC [gm MC1 $Ic]; set gmD [gm MD1 $Idp]
    # MP: its own triode model's slope (the fold above), and the measured copy at its diode's density
    set gdsPm [expr {([ip $c [expr {$vsd + 1e-3}]] - [ip $c [expr {$vsd - 1e-3}]])/2e-3}]
    set gdsP [expr {[gdsi MP2 $Ip0 $vsd]*$Ipq}]
    set gdsC [expr {[gdsi MC2 $Ic $vdsC]*$Ic}]; set etaC [eta $mc $Lc]
    set gdsE [expr {[gdsi ME2 $Ic $vdsE]*$Ic}]; set gmE [gm ME1 $Ic]; set etaE [eta [lindex [dv ME1] 0] [lindex [dv ME1] 2]]
    set gdsMC [expr {[gdsi MM2C $Ic $vdsMC]*$Ic}]; set gmMC [gm MM2C $Ic]; set etaM [eta [lindex [dv MM2C] 0] [lindex [dv MM2C] 2]]
    set up [list $gmC $etaC $gmD $etaC $gmE $etaE]; set dn [list $gmMC $etaM]
    lassign [rout $up $dn $gdsP $gdsC $gdsE $gdsMC $gdsM2] Rup Rdn Rout
    # the same with sqlaw's lambda at |VDS| 0.9 V (2 uA per square) and MP's model slope (before)
    set gdsM2s [expr {$m2sat ? [lamd MM2]*$Ic : $bm*(($Ic/$bm + $g2*$g2/2)/$g2 - $g2)}]
    set Rout09 [lindex [rout $up $dn $gdsPm [expr {[lamd MC1]*$Ic}] [expr {[lamd ME1]*$Ic}] [expr {[lamd MM2C]*$Ic}] $gdsM2s] 2]
    # 8. supply current: fixed bias branches + 2 fold sources + 2 follower sources (+ 2 Ir);
    #    at CM VDD/2 the loop has dropped the shift (Ir = 0, RS carries Id)
    set fixed [expr {$r2r_sizes::ib + [cur MN1] + [cur MPV] + [cur MPN] + [cur MNR] + [cur MNC] + [cur MDT] + [cur MRS]}]
    set is09 [expr {$Ims*(1 + [lamd MS1]*($vdd/2 - [vgs MF1 [expr {$Ims - $Id}]] - $vsgP0))}]
    set is02 [expr {$Ims*(1 + [lamd MS1]*($vdd - $vf - $vsgP0))}]
    dict set r Ip $Ipq; dict set r I0 $I0; dict set r Ic $Ic; dict set r Idp $Idp; dict set r d $d
    foreach {k v} [list w [expr {$Ic/$I0}] ws $ws x [expr {$ipk/$I0}] mpsat [expr {$vsd - [dict get $c vovP]}] \
        vtopd $vtopd vt08 $vt08 vt12 $vt12 n08 $n08 n12 $n12 reach $reach mcsat $mcsat eps_split $es eps_tot $et \
        g2 $g2 m2sat $m2sat gmM1 $gmM1 gmC $gmC gmD $gmD gdsP $gdsP gdsPm $gdsPm gmE $gmE gmMC $gmMC Rup $Rup Rdn $Rdn Rout $Rout \
        gdsC $gdsC gdsE $gdsE gdsMC $gdsMC gdsM2 $gdsM2 vdsC $vdsC vdsE $vdsE vdsMC $vdsMC vdsM2 $vdsM2 etaC $etaC \
        gm_rout [expr {$o(-gm)*$Rout}] gm_rout09 [expr {$o(-gm)*$Rout09}] out_hi [expr {$vcp + [v0 ME1] + $etaE*($vdd - $e)}] \
        out_hi_lim [expr {$vdd - [dict get $c vovP] - [vdsat MC1 $Ic] - [vdsat ME1 $Ic]}] \
        out_lo [expr {$vcn - [vt0 [lindex [dv MM2C] 0] [lindex [dv MM2C] 2] $g2]}] out_lo_lim [expr {[vdsat MM2 $Ic] + [vdsat MM2C $Ic]}] \
        iq09 [expr {$fixed + 2*$Ipq + 2*$is09}] iq02 [expr {$fixed + 2*$Ipq + 2*$is02 + 2*$Ir}] \
        c $c vsdP $vsd vsgP0 $vsgP0 ub [ut] T $T] { dict set r $k $v }
    return $r
}
proc r2r_hand::main {argv} {
    variable o; variable res; variable nfail; variable pt; variable T; variable fetd
    array set o [env::opts [array get o] $argv]
    stamp::write [file join $env::run r2r hand hand.stamp] hand
    set t0 [clock milliseconds]; set sw $o(-swing); set typ $corners::typical
    set res [ngspice::load [file join $env::run devices sch sqlaw.res]]
    puts [format "== r2r OTA hand analysis: Gm target %.1f uS, +/-%.2f V per input (vd %.2f V), 45 PVT points" [expr {$o(-gm)*1e6}] $sw [expr {2*$sw}]]
    puts [format "%-13s %5s %5s %5s %4s %5s %5s %5s %11s %5s %5s %5s %4s %3s %5s %5s %4s" point R/k Gmp eps% i/It Vgsp top lowd "window" vhand k vt w' rch eps_t GmRo Iq]
    set all [dict create]; set wfail {}; set hfail {}; set rfail {}; set tfail {}
    # the highest input the eps sweep applies: CM top + swing, capped at the lowest supply
    set vin_top [expr {min([lindex $o(-cm) 1] + $sw, [tcl::mathfunc::min {*}$corners::vdds])}]
    foreach p [corners::set_of full] {
        set r [point $p]; dict set all $p $r
        dict with r {
            if {!$win} { lappend wfail $p } elseif {!$inwin} { lappend hfail $p }
            set wtxt [expr {$win ? [format "%.2f..%.2f" $wlo $whi] : "none"}]
            if {$vt eq ""} { lappend rfail $p; puts [format "%-13s %5.1f %5.2f  (no vt reaches the target)" $p [expr {$R/1e3}] [expr {$gmp*1e6}]]; continue }
            if {!$reach} { lappend rfail $p }
            if {$vtopd < $vin_top} { lappend tfail $p }
            puts [format "%-13s %5.1f %5.2f %5.2f %4.2f %5.3f %5.3f %5.3f %11s %5.3f %5.3f %5.3f %4.2f %3s %5.2f %5.0f %4.1f" $p [expr {$R/1e3}] \
                [expr {$gmp*1e6}] [expr {$eps*100}] [expr {$ipk/$It}] $vgp $top $low $wtxt $vhand $ratio $vt $ws \
                [expr {$reach ? "ok" : "no"}] [expr {$eps_tot*100}] $gm_rout [expr {$iq09*1e6}]]
        }
    }
    puts "   (R/k kohm; Gmp = Gm_pair uS; eps% pair alone at vd 0.7 V; Vgsp follower at full shift; top = top input of the shifted path,\n    lowd = lowest input of the direct path; window = CMs where both take +/-$sw V; k = Gm(CM 0.2)/Gm(CM 0.9); w' small-signal\n    split at vt; rch = 0.8..1.2 x reachable; eps_t = pair + split at vd 0.7 V, %; GmRo = Gm*Rout; Iq uA at CM 0.9)"
    # worst cases over the points that tuned
    set tt [dict get $all $typ]; set pt $typ; set T [dict get $tt T]
    dict with tt {}
    dc_report $tt $all $wfail $hfail $rfail $tfail $vin_top
    if {$vt eq ""} { puts "   no vt gives the target at typical: no further figures"; return }
    set figs [ac_report $tt $all]
    set out [file join $env::run r2r hand]; file mkdir $out
    set fh [open [file join $out hand.res] w]
    foreach {k v} [concat [list gm $o(-gm) gm_pair $gmp eps_pair $eps gmcm_ratio $ratio vt_tt $vt iq_typ $iq09 iq_cm02 $iq02 \
        gm_rout $gm_rout cm_window_fail [llength $wfail] vhand $vhand eps_split $eps_split eps_total $eps_tot \
        eps_total_worst [lindex [ext $all eps_tot max] 0] gm_pair_min [lindex [ext $all gmp min] 0] gm_rout_min [lindex [ext $all gm_rout min] 0] \
        tune_fail [llength $rfail] top_direct_triode [llength $tfail] vtop_direct $vtopd out_hi $out_hi out_lo $out_lo] $figs] { puts $fh [list hand $k $v] }
    close $fh
    puts "\n   wrote [file join $out hand.res]; $nfail CHECK findings fail; run time [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]] s"
}

if {[info exists argv0] && [file tail $argv0] eq "hand.tcl"} { r2r_hand::main $argv; exit 0 }
