# OTA hand analysis (milestone one), thesis eqs. (2.8)-(2.31) restated for rails 0/1.8 V
# with the signal ground at VDD/2. Reads the square-law parameters that devices/sqlaw.tcl
# measured on the kit models at every PVT point (run/devices/sch/sqlaw.res).
#
# Restated equations (Vss = 0; N-gm cell; the P-gm cell is its mirror image about the rails):
#   divider (follower M1, K1 = s^2 Kd, over diode M1d, Kd; bodies tied to sources):
#      X - VtN = a (V - 2 VtN),  a = s/(1+s)   (the thesis has equal K: s = 1, X = V/2)
#   composite M21(n, gate Vcn) + M22(p, gate X):  Vteq = VtN + |VtP|,
#                                                 1/sqrt(Keq) = 1/sqrt(Kn21) + 1/sqrt(Kp22)
#   with Keq = Kd (the diode's K):  Ia - Ib = a Kd (Vcn - VtN - Vteq) (V1 - V2)
#      GmN = a Kd (Vcn - 2 VtN - |VtP|)            (2.20 with Vss = 0; a = 1/2 gives Kd/2)
#      GmP = a Kd' (VDD - Vcp - 2 |VtP| - VtN)     (2.23)
#   N/P equality (2.26): GmN = GmP.
#   linear window of one input (2.21), every device saturated:
#      N cell  2 VtN <= V <= 2 VtN + w,   w = Gm / (a^2 Kd)
#      P cell  VDD - 2|VtP| - w <= V <= VDD - 2|VtP|
#   The window width w is fixed by sizing; the window's place moves with Vt, and
#      Vcn = 2 VtN + |VtP| + a w  >=  2 VtN + |VtP|   (the floor no sizing removes).
#   At the signal ground each composite carries Kd/2 (a w)^2 = Gm w / 2.
# Usage: tclsh ota/hand.tcl ?-plant_vcp DV? ?-gm 10e-6? ?-s 0.33? ?-window 0.75? ?-devn nfet_01v8_lvt? ?-devp pfet_01v8_lvt? ?-L 1?
#   Study options (device alternatives for the N cell; all default to the values above, and
#   with none given the output is that of the default run):
#     -devd DEV   N-cell divider NMOS (follower/diode M1, M1d, M4, M4d), default -devn; -devn is
#                 then the composite NMOS M21/M51 only ("mixed": Vteq = VtN21 + |VtP|,
#                 GmN = a Kd (Vcn - VtD - VtN21 - |VtP|), window from 2 VtD)
#     -devnp DEV  NMOS of the P cell's composites (M22'/M52'), default -devn
#     -Ln L       length of the N-cell NMOS (default -L); -Ld L: of the divider NMOS (default -Ln);
#     -Lp L       of the P cell and M22 (default -L); -Lnp L: of the P cell's composite NMOS (default -Lp)
#     -wn W       window width of the N cell (default -window)
#     -out FILE   results file (default run/ota/hand/hand.res, which filter/ and tuning/ read)
source [file join [file dirname [info script]] .. lib ngspice.tcl]

namespace eval ota_hand {
    variable o
    array set o {-gm 10e-6 -s 0.33 -window 0.75 -devn nfet_01v8_lvt -devp pfet_01v8_lvt -L 1
                 -headroom 0.15 -plant_vcp 0 -mirn nfet_01v8 -mirp pfet_01v8 -Lmir 1
                 -wt 0.42 -lt 2.5}
}

# a study option's value, or the default given
proc ota_hand::opt {name default} {
    variable o
    return [expr {[info exists o($name)] ? $o($name) : $default}]
}

proc ota_hand::dev {res pt dev L what} {
    set key ${what}_[string map {. p} ${dev}_L${L}_b0]
    if {![dict exists $res $pt $key]} { error "no $key at $pt: run devices/sqlaw.tcl -set full" }
    return [dict get $res $pt $key]
}

# Per corner: the Vcn/Vcp that give Gm, the windows, the dead zone between the N and P cells.
proc ota_hand::corner {res pt gm KdN KdP devn devp L a} {
    variable o
    lassign [corners::parse $pt] p t vdd
    # study options (see the header); by default devd = devnp = devn, Ln = Lp = L
    set devd [opt -devd $devn]; set devnp [opt -devnp $devn]; set Ln [opt -Ln $L]; set Lp [opt -Lp $L]; set Ld [opt -Ld $Ln]; set Lnp [opt -Lnp $Lp]
    set vtn [dev $res $pt $devn $Ln vt]; set vtp [dev $res $pt $devp $Lp vt]
    set kn  [dev $res $pt $devn $Ln kp]; set kp  [dev $res $pt $devp $Lp kp]
    set vtd [dev $res $pt $devd $Ld vt]; set vtnp [dev $res $pt $devnp $Lnp vt]
    set KdNc [expr {$KdN / [dev $res $corners::typical $devd $Ld kp] * [dev $res $pt $devd $Ld kp]}]
    set KdPc [expr {$KdP / [dev $res $corners::typical $devp $Lp kp] * $kp}]
    # composite K at this corner over the divider's Kd (1 at typical by sizing; (2.17)-(2.18)
    # cancel the square terms only where Keq = Kd)
    set k21 [expr {4*$KdN / [dev $res $corners::typical $devn $Ln kp] * $kn}]
    set k22 [expr {4*$KdN / [dev $res $corners::typical $devp $Lp kp] * $kp}]
    set keqr [expr {1.0/(1.0/sqrt($k21) + 1.0/sqrt($k22))**2 / $KdNc}]
    set vcn [expr {$gm/($a*$KdNc) + ($vtd + $vtn) + $vtp}]
    set vcp [expr {$vdd - ($gm/($a*$KdPc) + 2*$vtp + $vtnp)}]
    set n_on [expr {2*$vtd}];           set n_top [expr {2*$vtd + $gm/($a*$a*$KdNc)}]
    set p_on [expr {$vdd - 2*$vtp}];    set p_bot [expr {$vdd - 2*$vtp - $gm/($a*$a*$KdPc)}]
    # quiescent divider overdrive at the signal ground (both inputs at VDD/2): the follower and
    # diode of each divider carry Kd/2 u_q^2; u_q <= 0 puts the cell at (or past) its window edge,
    # where the divider node is only held by a subthreshold current (a slow, class-B node)
    set uqn [expr {$a*($vdd/2.0 - 2*$vtd)}]; set uqp [expr {$a*($vdd - 2*$vtp - $vdd/2.0)}]
    return [dict create vdd $vdd vtn $vtn vtp $vtp kn $kn kp $kp vcn $vcn vcp $vcp uqn $uqn uqp $uqp \
        n_on $n_on n_top $n_top p_on $p_on p_bot $p_bot dead [expr {$n_on - $p_on}] \
        cm_lo [expr {max($p_bot, 0)}] cm_hi [expr {min($n_top, $vdd)}] kdn $KdNc kdp $KdPc a $a \
        floor [expr {($vtd + $vtn) + $vtp}] vtd $vtd vtnp $vtnp keqr $keqr]
}

# Quiescent current of one OTA at the signal ground (both inputs at VDD/2), by the same
# square law: dividers, composites, and one mirror copy of each cell's output branch.
# Rectifier trickle T: nfet_01v8 W/L = -wt/-lt with its gate on the signal ground, one per
# N-OTA and P-OTA (four per OTA); square law with the L = 2 um parameters (the nearest
# measured length). The N rectifiers then pass Gm*v - T (on beyond v = T/Gm), the P rectifiers
# T - Gm*v: at the signal ground the P path carries T and the output mirrors are never idle.
proc ota_hand::trickle {res pt} {
    variable o
    lassign [corners::parse $pt] p t vdd
    set vt [dev $res $pt nfet_01v8 2 vt]; set kp [dev $res $pt nfet_01v8 2 kp]
    set ov [expr {$vdd/2.0 - $vt}]
    return [expr {$ov > 0 ? $kp/2*$o(-wt)/$o(-lt)*$ov**2 : 0}]
}

proc ota_hand::iq {c} {
    dict with c {
        set mid [expr {$vdd / 2.0}]
        set x [expr {$vtd + $a*($mid - 2*$vtd)}]
        set idiv [expr {$x > $vtd ? $kdn/2*($x-$vtd)**2 : 0}]
        set ov   [expr {$vcn - $x - $vtn - $vtp}]
        set icmp [expr {$ov > 0 ? $kdn/2*$ov**2 : 0}]
        set xp [expr {$vdd - $vtp - $a*($vdd - 2*$vtp - $mid)}]
        set idivp [expr {$vdd-$xp > $vtp ? $kdp/2*($vdd-$xp-$vtp)**2 : 0}]
        set ovp  [expr {$xp - $vcp - $vtnp - $vtp}]
        set icmpp [expr {$ovp > 0 ? $kdp/2*$ovp**2 : 0}]
    }
    # per cell: 2 dividers + 2 composites; a cell's two output branches, one mirrored once more
    set ncell [expr {2*$idiv + 2*$icmp}]; set pcell [expr {2*$idivp + 2*$icmpp}]
    return [list [expr {2*($ncell * 1.5) + 2*($pcell * 1.5)}] [expr {$idiv + $icmp}] [expr {$idivp + $icmpp}]]
}

# Output resistance at the signal ground: of the four output branches only the two P paths
# conduct there (v1 half: MP10, PMOS; v2 half: MF2, NMOS), each carrying the trickle T; the
# N-rectifier branches are off until v = T/Gm.
proc ota_hand::rout {res pt tr} {
    variable o
    set ln [dict get $res $pt lam_[string map {. p} $o(-mirn)_L$o(-Lmir)_bro]]
    set lp [dict get $res $pt lam_[string map {. p} $o(-mirp)_L$o(-Lmir)_bro]]
    return [expr {1.0 / ($tr*$ln + $tr*$lp)}]
}

proc ota_hand::main {argv} {
    variable o
    # the study options and -out have no default here: absent unless given (proc opt)
    array set o [env::opts [array get o] $argv {} {-devd -devnp -Ln -Ld -Lp -Lnp -wn -out}]
    stamp::write [stamp::of [opt -out [file join $env::run ota hand hand.res]]] hand
    # study mode: a device/length/window option other than the default run's (extra output)
    set study 0
    foreach k {-devd -devnp -Ln -Ld -Lp -Lnp -wn} { if {[info exists o($k)]} { set study 1 } }
    foreach {k v} {-devn nfet_01v8_lvt -devp pfet_01v8_lvt -L 1} { if {$o($k) ne $v} { set study 1 } }
    set res [ngspice::load [file join $env::run devices sch sqlaw.res]]
    set typ $corners::typical
    set L $o(-L); set gm $o(-gm); set w $o(-window); set s $o(-s)
    set Ln [opt -Ln $L]; set Lp [opt -Lp $L]; set Ld [opt -Ld $Ln]; set Lnp [opt -Lnp $Lp]; set wn [opt -wn $w]
    set devd [opt -devd $o(-devn)]; set devnp [opt -devnp $o(-devn)]
    set a [expr {$s / (1.0 + $s)}]
    # Sizing at typical: window width w = Gm / (a^2 Kd), so Kd = Gm / (a^2 w)
    set KdN [expr {$gm/($a*$a*$wn)}]; set KdP [expr {$gm/($a*$a*$w)}]
    set knt [dev $res $typ $o(-devn) $Ln kp]; set kpt [dev $res $typ $o(-devp) $Lp kp]
    set WLn [expr {$KdN/[dev $res $typ $devd $Ld kp]}]; set WLp [expr {$KdP/$kpt}]
    # composite: Kn21 = Kp22 = 4 Keq gives 1/sqrt(Keq) = 2/sqrt(4 Keq)
    set WL21 [expr {4*$KdN/$knt}]; set WL22 [expr {4*$KdN/$kpt}]
    set WL21p [expr {4*$KdP/$kpt}]; set WL22p [expr {4*$KdP/[dev $res $typ $devnp $Lnp kp]}]
    puts "== OTA hand analysis: Gm = [format %.1f [expr {$gm*1e6}]] uA/V, window w = $w V, divider s = $s (a = [format %.3f $a]), L = $L um"
    puts "   devices: $o(-devn) / $o(-devp) (bodies tied to sources: N-cell NMOS in deep-nwell p-wells)"
    if {$study} {
        puts "   study: N-cell divider $devd (L = $Ld um), composite M21/M51 $o(-devn) (L = $Ln um); P cell $o(-devp), its composite NMOS $devnp (L = $Lnp um); N window wn = $wn V"
    }
    puts [format "   typical K'n = %.1f uA/V2, K'p = %.1f uA/V2, VtN = %.3f V, |VtP| = %.3f V" \
        [expr {$knt*1e6}] [expr {$kpt*1e6}] [dev $res $typ $o(-devn) $Ln vt] [dev $res $typ $o(-devp) $Lp vt]]
    puts [format "   N cell: diode W/L = %.3f (Kd = %.1f uA/V2), follower W/L = %.3f; composite M21 W/L = %.3f, M22 W/L = %.3f" \
        $WLn [expr {$KdN*1e6}] [expr {$s*$s*$WLn}] $WL21 $WL22]
    puts [format "   P cell: diode W/L = %.3f (Kd = %.1f uA/V2), follower W/L = %.3f; composite M21' W/L = %.3f, M22' W/L = %.3f" \
        $WLp [expr {$KdP*1e6}] [expr {$s*$s*$WLp}] $WL21p $WL22p]
    puts [format "%-13s %6s %6s %6s %6s %6s %6s %6s %6s %7s %6s" corner VtN |VtP| floor Vcn Vcp \
        "N on" "P on" dead CM_lo..hi Iq_uA]
    set worst [dict create uq_min 9 gmro_min 1e9 floor_max 0 vcn_max -1 vcp_min 9 dead_max -9 cm_lo_max -9 cm_hi_min 9 iq_max 0 \
        vcn_min 9 vcp_max -9 fail_vcn {} fail_vcp {} n_top_min 9 n_on_max -9 p_on_min 9 p_bot_max -9 \
        keqr_min 9 keqr_max 0 gap_n_max -1 gap_p_max -1]
    foreach pt [corners::set_of full] {
        foreach g [list [expr {$gm*0.8}] $gm [expr {$gm*1.2}]] {
            set c [corner $res $pt $g $KdN $KdP $o(-devn) $o(-devp) $L $a]
            dict with c {}
            if {$vcn > [dict get $worst vcn_max]} { dict set worst vcn_max $vcn; dict set worst vcn_max_at $pt }
            if {$vcn < [dict get $worst vcn_min]} { dict set worst vcn_min $vcn }
            if {$vcp < [dict get $worst vcp_min]} { dict set worst vcp_min $vcp; dict set worst vcp_min_at $pt }
            if {$vcp > [dict get $worst vcp_max]} { dict set worst vcp_max $vcp }
            if {$vcn > $vdd - $o(-headroom)} { dict lappend worst fail_vcn "$pt@[format %.0f [expr {$g*1e6}]]" }
            if {$vcp < $o(-headroom)} { dict lappend worst fail_vcp "$pt@[format %.0f [expr {$g*1e6}]]" }
            if {$g != $gm} continue
            lassign [iq $c] iq ibn ibp
            set tr [trickle $res $pt]
            set iq [expr {$iq + 4*$tr}]
            set gmro [expr {$g * [rout $res $pt $tr]}]
            if {$gmro < [dict get $worst gmro_min]} { dict set worst gmro_min $gmro; dict set worst gmro_min_at $pt }
            foreach {k v cmp} [list floor_max $floor > dead_max $dead > cm_lo_max $cm_lo > cm_hi_min $cm_hi < iq_max $iq >] {
                if "$v $cmp [dict get $worst $k]" { dict set worst $k $v; dict set worst ${k}_at $pt }
            }
            if {min($uqn, $uqp) < [dict get $worst uq_min]} { dict set worst uq_min [expr {min($uqn, $uqp)}]; dict set worst uq_min_at $pt }
            # study figures: the window edges, Keq/Kd, and the parts of the requirement's input range on
            # each side of the signal ground that the cell owning that side does not cover linearly
            # (the rectifiers pass the N cell above VDD/2 and the P cell below it)
            set gap_n [expr {max(0, $n_on - $vdd/2.0) + max(0, 1.6 - max($n_top, $vdd/2.0))}]
            set gap_p [expr {max(0, $vdd/2.0 - $p_on) + max(0, min($p_bot, $vdd/2.0) - 0.2)}]
            foreach {k v cmp} [list n_top_min $n_top < n_on_max $n_on > p_on_min $p_on < p_bot_max $p_bot > \
                keqr_min $keqr < keqr_max $keqr > gap_n_max $gap_n > gap_p_max $gap_p >] {
                if "$v $cmp [dict get $worst $k]" { dict set worst $k $v; dict set worst ${k}_at $pt }
            }
            if {$pt eq $typ} { set ctyp $c; set iqtyp $iq; set gmrotyp $gmro; set trtyp $tr }
            puts [format "%-13s %6.3f %6.3f %6.3f %6.3f %6.3f %6.3f %6.3f %6.3f %4.2f..%4.2f %6.1f" $pt $vtn $vtp \
                $floor $vcn $vcp $n_on $p_on $dead $cm_lo $cm_hi [expr {$iq*1e6}]]
        }
    }
    # N/P equality at typical: Vcp for the Vcn that gives Gm, checked back through (2.26)
    dict with ctyp {}
    # -plant_vcp: a planted error on the typical Vcp, which the equality check must catch
    set vcp [expr {$vcp + $o(-plant_vcp)}]
    set gmn [expr {$a*$KdN*($vcn - ($vtd + $vtn) - $vtp)}]
    set gmp [expr {$a*$KdP*($vdd - $vcp - 2*$vtp - $vtnp)}]
    set eq_err [expr {abs($gmn-$gmp)/$gm}]
    puts [format "   typical: Vcn = %.3f V, Vcp = %.3f V; GmN = %.2f uA/V, GmP = %.2f uA/V (2.26 error %.2g)" \
        $vcn $vcp [expr {$gmn*1e6}] [expr {$gmp*1e6}] $eq_err]
    puts [format "   tuning range over 45 PVT points and Gm 0.8..1.2 x nominal: Vcn %.3f..%.3f V, Vcp %.3f..%.3f V" \
        [dict get $worst vcn_min] [dict get $worst vcn_max] [dict get $worst vcp_min] [dict get $worst vcp_max]]
    foreach {k what} [list fail_vcn "Vcn above VDD-$o(-headroom) V" fail_vcp "Vcp below $o(-headroom) V"] {
        set l [dict get $worst $k]
        set nom [lmap x $l {expr {[string match "*@[format %.0f [expr {$gm*1e6}]]" $x] ? [lindex [split $x @] 0] : [continue]}}]
        puts "   $what at [llength $l] of 135 (corner, Gm) points; at nominal Gm: [expr {[llength $nom] ? $nom : "none"}]"
    }
    puts [format "   Vcn floor 2VtN+|VtP| (no sizing removes it): worst %.3f V at %s" [dict get $worst floor_max] [dict get $worst floor_max_at]]
    puts [format "   dead zone between the N and P cells (positive = neither conducts): worst %+.3f V at %s" \
        [dict get $worst dead_max] [dict get $worst dead_max_at]]
    puts [format "   divider overdrive at the signal ground u_q = a (VDD/2 - 2VtN), a (VDD/2 - 2|VtP|): typical %+.3f / %+.3f V, worst %+.3f V (%s)" \
        [dict get $ctyp uqn] [dict get $ctyp uqp] [dict get $worst uq_min] [dict get $worst uq_min_at]]
    puts "   (u_q <= 0: the quiescent point sits at the edge of both cells' windows, 2VtN + 2|VtP| >= VDD; the divider\n    nodes then carry only subthreshold current and the OTA is class-B at the signal ground)"
    puts [format "   input range covered by the linear windows, worst corner: %.2f..%.2f V (requirement 0.2..1.6 V)" \
        [dict get $worst cm_lo_max] [dict get $worst cm_hi_min]]
    puts [format "   rectifier trickle T (MT %s/%s, gate on VDD/2): %.2f uA typical; the N rectifiers turn on at T/Gm = %.3f V" \
        $o(-wt) $o(-lt) [expr {$trtyp*1e6}] [expr {$trtyp/$gm}]]
    puts [format "   quiescent current per OTA: %.1f uA typical, %.1f uA worst (%s)" [expr {$iqtyp*1e6}] \
        [expr {[dict get $worst iq_max]*1e6}] [dict get $worst iq_max_at]]
    puts [format "   Gm*Rout at the signal ground (mirrors %s/%s, L = %s um): %.1f typical, %.1f worst (%s)" \
        $o(-mirn) $o(-mirp) $o(-Lmir) $gmrotyp [dict get $worst gmro_min] [dict get $worst gmro_min_at]]
    if {$study} {
        puts [format "   study: N window %.3f..%.3f V worst edges (max N on at %s, min N top at %s); P window %.3f..%.3f V (max P bottom at %s, min P on at %s)" \
            [dict get $worst n_on_max] [dict get $worst n_top_min] [dict get $worst n_on_max_at] [dict get $worst n_top_min_at] \
            [dict get $worst p_bot_max] [dict get $worst p_on_min] [dict get $worst p_bot_max_at] [dict get $worst p_on_min_at]]
        puts [format "   study: input range not covered linearly on its own side of VDD/2 (requirement 0.2..1.6 V): N side worst %.3f V (%s), P side worst %.3f V (%s)" \
            [dict get $worst gap_n_max] [dict get $worst gap_n_max_at] [dict get $worst gap_p_max] [dict get $worst gap_p_max_at]]
        puts [format "   study: composite Keq/Kd over the corners (1 at typical; (2.17)-(2.18) cancel only at 1): %.3f (%s) .. %.3f (%s)" \
            [dict get $worst keqr_min] [dict get $worst keqr_min_at] [dict get $worst keqr_max] [dict get $worst keqr_max_at]]
        puts [format "   study: Vcn headroom 1.71 V - max Vcn = %+.3f V; Vcp headroom min Vcp = %+.3f V" \
            [expr {1.71 - [dict get $worst vcn_max]}] [dict get $worst vcp_min]]
    }
    set out [file join $env::run ota hand]
    set resfile [opt -out [file join $out hand.res]]
    file mkdir [file dirname $resfile]
    set f [open $resfile w]
    foreach {k v} [list gm $gm a $a kd_n $KdN kd_p $KdP wl_div_n $WLn wl_div_p $WLp wl_m21 $WL21 wl_m22 $WL22 \
        wl_m21p $WL21p wl_m22p $WL22p vcn_typ $vcn vcp_typ $vcp vcn_saving [expr {$w*(0.5 - $a)}] \
        p_on_std [expr {[dict exists $res $typ vt_[string map {. p} pfet_01v8_L${Lp}_b0]] ? [dict get $ctyp vdd] - 2*[dev $res $typ pfet_01v8 $Lp vt] : "n/a"}] np_eq_err $eq_err \
        vcn_max [dict get $worst vcn_max] vcn_min [dict get $worst vcn_min] \
        vcp_min [dict get $worst vcp_min] vcp_max [dict get $worst vcp_max] \
        vcn_headroom [expr {1.71 - [dict get $worst vcn_max]}] vcp_headroom [dict get $worst vcp_min] \
        uq_typ [expr {min([dict get $ctyp uqn], [dict get $ctyp uqp])}] uq_min [dict get $worst uq_min] \
        floor_max [dict get $worst floor_max] dead_max [dict get $worst dead_max] cm_lo [dict get $worst cm_lo_max] cm_hi [dict get $worst cm_hi_min] \
        trickle_typ $trtyp iq_typ $iqtyp iq_max [dict get $worst iq_max] gm_rout_typ $gmrotyp gm_rout_min [dict get $worst gmro_min]] {
        puts $f [list hand $k $v]
    }
    close $f
    return [expr {$eq_err < 1e-6}]
}

if {[info exists argv0] && [file tail $argv0] eq "hand.tcl"} {
    if {![ota_hand::main $argv]} { puts stderr "ota/hand: N/P equality does not close"; exit 1 }
}
