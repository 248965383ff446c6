# Device model of r2r/hand.tcl (namespace r2r_hand): the measured figures of devices/sqlaw.tcl
# at the current PVT point (f, has), the EKV interpolation between square law and weak inversion
# (ov, iov, gmi), the devices of r2r/sizes.tcl by name (beta, v0, vgs, gm, vdsat, lambda) and
# their output conductance at low |VDS| (gdsi). The equations are in hand.tcl's header.
# --- device figures -------------------------------------------------------------------
proc r2r_hand::has {key} { variable res; variable pt; dict exists $res $pt $key }
proc r2r_hand::f {key} {
    variable res; variable pt
    if {![dict exists $res $pt $key]} { error "no $key at $pt: run devices/sqlaw.tcl -set full" }
    return [dict get $res $pt $key]
}
proc r2r_hand::near {L list} {
    set best [lindex $list 0]
    foreach x $list { if {abs(log($x/$L)) < abs(log($best/$L))} { set best $x } }
    return $best
}
proc r2r_hand::tag {m L {what lengths}} { string map {. p} ${m}_L[near $L [sqlaw::size $m $what]] }
proc r2r_hand::vt0 {m L {vsb 0}} { expr {[f vt_[tag $m $L]_b0] + [eta $m $L]*$vsb} }
proc r2r_hand::eta {m L} { expr {([f vt_[tag $m $L]_b1] - [f vt_[tag $m $L]_b0]) / $sqlaw::vsb} }
proc r2r_hand::kp {m L} { f kp_[tag $m $L]_b0 }
proc r2r_hand::lam {m L} {
    set Lm [near $L [sqlaw::size $m ro_lengths]]
    expr {[f lam_[tag $m $L ro_lengths]_bro] * $Lm / $L}
}
proc r2r_hand::ut {} { variable T; expr {1.380649e-23*$T/1.602176634e-19} }
proc r2r_hand::nut {m} { expr {[has n_$m] ? [f n_$m]*[ut] : 0} }
# overdrive at current I, current at overdrive v, gm at I; beta = K' W/L
proc r2r_hand::ov {m beta I} {
    set nu [nut $m]
    if {$nu == 0} { return [expr {sqrt(2*$I/$beta)}] }
    set x [expr {sqrt($I/(2*$beta*$nu*$nu))}]
    return [expr {$x > 30 ? 2*$nu*$x : 2*$nu*log(exp($x) - 1)}]
}
proc r2r_hand::iov {m beta v} {
    set nu [nut $m]
    if {$nu == 0} { return [expr {$v > 0 ? $beta/2*$v*$v : 0}] }
    set y [expr {$v/(2*$nu)}]
    return [expr {2*$beta*$nu*$nu * ($y > 30 ? $y : log(1 + exp($y)))**2}]
}
proc r2r_hand::gmi {m beta I} {
    set nu [nut $m]
    if {$nu == 0} { return [expr {sqrt(2*$beta*$I)}] }
    expr {2*$I / ($nu*(1 + sqrt(1 + 4*$I/(2*$beta*$nu*$nu))))}
}
# a device of r2r/sizes.tcl: {model W L}; its beta; its V0; VGS; gm; Vdsat; lambda
proc r2r_hand::dv {name} { variable fetd; lrange [dict get $fetd $name] 0 2 }
proc r2r_hand::beta {name} { lassign [dv $name] m W L; expr {[kp $m $L]*$W/$L} }
proc r2r_hand::v0 {name} {
    lassign [dv $name] m W L
    if {![has vgs5u_$m]} { return [vt0 $m $L] }
    foreach {dm pol Wb Lb} [dict get $sqlaw::extra wi] { if {$dm eq $m} break }
    set Ib [dict get $sqlaw::extra vgs_id]
    expr {[f vgs5u_$m] - [ov $m [expr {[kp $m $Lb]*$Wb/$Lb}] $Ib] + [vt0 $m $L] - [vt0 $m $Lb]}
}
proc r2r_hand::vgs {name I {vsb 0}} {
    lassign [dv $name] m W L
    expr {[v0 $name] + [eta $m $L]*$vsb + [ov $m [beta $name] $I]}
}
proc r2r_hand::gm {name I} { gmi [lindex [dv $name] 0] [beta $name] $I }
proc r2r_hand::vdsat {name I} { expr {max(sqrt(2*$I/[beta $name]), 4*[ut])} }
proc r2r_hand::lamd {name} { lassign [dv $name] m W L; lam $m $L }
# gds/ID (1/V) of a device at ID = I (its density I/(W/L)) and |VDS| = vds, from sqlaw's lamlo_*
# (mirror copies at 0.25 and 2 uA per square, |VDS| 0.1 .. 0.9 V): ln(gds/ID) linear in |VDS|
# between the measured |VDS| (the end segments extended), at most 1/|VDS| (the triode limit,
# ID >= gds |VDS|), then linear in ln(density) between the two densities (extended beyond
# them). A model/L without lamlo figures: lambda (sqlaw's at 0.9 V, scaled by L).
proc r2r_hand::gdsi {name I vds} {
    lassign [dv $name] m W L
    set Lm ""
    foreach {dm pol dw dl} [dict get $sqlaw::extra lamlo] { if {$dm eq $m && $dl == $L} { set Lm $dl } }
    set vs [dict get $sqlaw::extra lamlo_vds]
    if {$Lm eq "" || ![has [sqlaw::lamlo_name $m $Lm "" [lindex $vs 0]]]} { return [lamd $name] }
    set v [expr {max($vds, 0.02)}]
    set k 0; while {$k < [llength $vs] - 2 && $v > [lindex $vs $k+1]} { incr k }
    set va [lindex $vs $k]; set vb [lindex $vs $k+1]
    set xs {}; set ys {}
    foreach {dens tag} [dict get $sqlaw::extra lamlo_dens] {
        set ya [expr {log([f [sqlaw::lamlo_name $m $Lm $tag $va]])}]; set yb [expr {log([f [sqlaw::lamlo_name $m $Lm $tag $vb]])}]
        lappend xs [expr {log($dens)}]; lappend ys [expr {min($ya + ($yb - $ya)*($v - $va)/($vb - $va), -log($v))}]
    }
    lassign $xs x0 x1; lassign $ys y0 y1
    set x [expr {log(max($I, 1e-15)*$L/double($W))}]
    expr {exp($y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0))}
}
proc r2r_hand::wl {name} { lassign [dv $name] m W L; expr {double($W)/$L} }
# design currents of the mirrors (ib = 1 uA), and the resistors (ohm)
proc r2r_hand::cur {name} {
    variable nmir
    set i [expr {$r2r_sizes::ib * ($name in $nmir ? [wl $name]/[wl MN0] : [wl $name]/[wl MP0])}]
    return $i
}
proc r2r_hand::rval {name} { variable resd; lassign [dict get $resd $name] W L; expr {[f rsh_high_po]*$L/$W} }
# output resistance of a current source, cascoded when sizes.tcl has its cascode (ro, body incl.)
proc r2r_hand::rcas {name cas I} {
    variable fetd
    set ro [expr {1/([lamd $name]*max($I, 1e-12))}]
    if {![dict exists $fetd $cas]} { return $ro }
    lassign [dv $cas] m W L; set roc [expr {1/([lamd $cas]*max($I, 1e-12))}]
    expr {$ro + $roc + [gm $cas [expr {max($I, 1e-12)}]]*(1 + [eta $m $L])*$roc*$ro}
}
# output resistance: up, MC with its source at d (MD's source and MP's drain: 1/(gmD (1 + eta)
# + gdsP)) under the cascode ME; down, the cascode MM2C over MM2; every device whose source
# moves and body does not counts gm (1 + eta) (eta = dVt/dVSB, sqlaw's chord). up = {gmC etaC
# gmD etaD gmE etaE}, dn = {gmMC etaM}. Returns {Rup Rdn Rout}.
proc r2r_hand::rout {up dn gdsP gdsC gdsE gdsMC gdsM2} {
    lassign $up gmC etaC gmD etaD gmE etaE; lassign $dn gmMC etaM
    set roC [expr {1/$gdsC}]; set zs [expr {1/($gmD*(1 + $etaD) + $gdsP)}]; set Re [expr {$roC + $zs + $gmC*(1 + $etaC)*$roC*$zs}]
    set roE [expr {1/$gdsE}]; set Rup [expr {$roE + $Re + $gmE*(1 + $etaE)*$roE*$Re}]
    set roM [expr {1/$gdsMC}]; set Rdn [expr {$roM + 1/$gdsM2 + $gmMC*(1 + $etaM)*$roM/$gdsM2}]
    list $Rup $Rdn [expr {$Rup*$Rdn/($Rup + $Rdn)}]
}
proc r2r_hand::ext {all key fn} {
    # the extreme {value point} of a figure over the points that have it
    set v {}
    dict for {p r} $all { if {[dict exists $r $key] && [dict get $r $key] ne ""} { lappend v [list [dict get $r $key] $p] } }
    lindex [lsort -real -index 0 [expr {$fn eq "min" ? "-increasing" : "-decreasing"}] $v] 0
}
