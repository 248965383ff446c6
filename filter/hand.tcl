# filter/hand.tcl -- milestone-one hand analysis of the hive-ladder filter.
#
#   tclsh filter/hand.tcl ?-gm G? ?-out FILE? ?-fc HZ? ?-unit F? ?-plant CAP ?-plantfrac X??
#                         ?-point P?
#
# Fifth-order elliptic low-pass, doubly terminated LC ladder (Rs = RL), simulated as a
# gm-C filter by the signal-flow-graph (operational) method with identical single-output
# OTAs, Iout = Gm*(Vp - Vm).  Steps (each printed):
#   a. elliptic approximation (Jacobi sn) and zero-shifting synthesis of the ladder
#   b. ladder response from the nodal solver, checked against Ap / As
#   c. table check: see the note at proc table_note (no published table was found)
#   d. SFG -> gm-C mapping, OTA/capacitor counts, capacitor table with unit cells
#   e. gm-C response vs ladder (must agree within 0.01 dB), effect of unit rounding
#   f. cutoff vs Gm/C and the Gm needed for 1.6 / 2.0 / 2.4 MHz
#   g. sensitivities: all Gm +1 %, one Gm +5 %, finite Rout, excess delay per OTA
#   h. machine-readable results: one "name value" per line (-out, default
#      run/hand/filter.res); with -point P every line is "P name value" instead, the
#      format lib/spec.tcl reads.
# Options:
#   -gm G          nominal OTA transconductance (S), default 10e-6 (ota/hand.tcl)
#   -fc HZ         nominal -3 dB cutoff (relative to the passband), default 2e6
#   -unit F        MIM unit-cell capacitance (F), default 16e-15 (2.83 um square at 2 fF/um^2)
#   -plant CAP     fault injection for the tests: scale gm-C capacitor CAP (C1..C5, CL2,
#                  CL4) by (1 + plantfrac) before the ladder-vs-gm-C check
#   -plantfrac X   default 0.05
#   -cin F -cout F OTA input / output pin capacitance (F) absorbed into the grounded node
#                  capacitors: defaults 68e-15 / 69e-15, the extracted OTA at tt_27_1.80
#                  (tclsh ota/bench.tcl -view pex -netlist run/ota/pex/ota.spice: figures
#                  cin, cout; 67..71 fF over the CI points); 0 0 draws the ideal values
# Exit status: 0 all checks pass, 1 a check failed, 2 bad usage.

set here [file dirname [info script]]
source [file join $here .. lib cmath.tcl]
source [file join $here .. lib nodal.tcl]
source [file join $here .. lib stamp.tcl]

namespace eval hand {
    variable pi [expr {acos(-1.0)}]
    variable nfail 0
    variable res {}          ;# ordered name/value pairs for the .res file
    # design choices (see proc choose_prototype)
    variable n 5
    variable Ap 0.1          ;# passband ripple, dB
    variable As_target 45.0  ;# minimum stopband attenuation wanted, dB
}

# ------------------------------------------------------------------ small helpers
proc hand::say {args} { puts [join $args] }
proc hand::hdr {t} { puts ""; puts "== $t"; }
proc hand::put {name value} {
    variable res
    if {[regexp {^-0\.?0*$} $value]} { set value [string range $value 1 end] }   ;# no "-0.000"
    lappend res $name $value
}
proc hand::check {what ok detail} {
    variable nfail
    if {$ok} { puts "   CHECK ok   $what ($detail)" } else { incr nfail; puts "   CHECK FAIL $what ($detail)" }
    return $ok
}
proc hand::db {z} { expr {20.0*log10(max(1e-300, [cmath::abs $z]))} }
proc hand::logspace {a b n} {
    set o {}
    for {set i 0} {$i < $n} {incr i} { lappend o [expr {$a*pow($b/double($a), $i/double($n-1))}] }
    return $o
}
proc hand::linspace {a b n} {
    set o {}
    for {set i 0} {$i < $n} {incr i} { lappend o [expr {$a + ($b-$a)*$i/double($n-1)}] }
    return $o
}

# ------------------------------------------------------------------ a. approximation
# Elliptic (Cauer) characteristic function for odd n, passband edge 1 rad/s,
# stopband edge ws: with k = 1/ws and K = K(k^2),
#   reflection zeros   0, +-z_i,  z_i = sn(2iK/n, k)
#   transmission zeros +-p_i,     p_i = 1/(k z_i)            i = 1..(n-1)/2
#   F(w) = c w prod(w^2 - z_i^2)/prod(w^2 - p_i^2),  c such that F(1) = 1
# |F| <= 1 on |w| <= 1, |F| >= F(ws) on |w| >= ws;  |S21|^2 = 1/(1 + eps^2 F^2).
proc hand::elliptic {n Ap ws} {
    set k [expr {1.0/$ws}]; set m [expr {$k*$k}]
    set K [cmath::ellipk $m]
    set z {}; set p {}
    for {set i 1} {$i <= ($n-1)/2} {incr i} {
        set zi [cmath::sn [expr {2.0*$i*$K/$n}] $m]
        lappend z $zi; lappend p [expr {1.0/($k*$zi)}]
    }
    set F0 [apply {{z p w} {
        set v $w
        foreach zi $z pi $p { set v [expr {$v*($w*$w - $zi*$zi)/($w*$w - $pi*$pi)}] }
        return $v }} $z $p 1.0]
    set c [expr {1.0/$F0}]
    set Fws [expr {$c*$ws}]
    foreach zi $z pi $p { set Fws [expr {$Fws*($ws*$ws - $zi*$zi)/($ws*$ws - $pi*$pi)}] }
    set eps [expr {sqrt(pow(10.0, $Ap/10.0) - 1.0)}]
    set As [expr {10.0*log10(1.0 + $eps*$eps*$Fws*$Fws)}]
    return [dict create n $n Ap $Ap ws $ws eps $eps c $c z $z p $p As $As L [expr {abs($Fws)}]]
}

# smallest ws giving at least As_target for order n and ripple Ap (bisection; As rises with ws)
proc hand::min_ws {n Ap As_target} {
    set lo 1.0001; set hi 20.0
    for {set i 0} {$i < 80} {incr i} {
        set mid [expr {($lo + $hi)/2.0}]
        if {[dict get [elliptic $n $Ap $mid] As] >= $As_target} { set hi $mid } else { set lo $mid }
    }
    return $hi
}

# Characteristic polynomials in s (ascending): reflection numerator Fp (odd), transmission
# numerator N (even), Hurwitz denominator E from E(s)E(-s) = N(s)^2 - Fp(s)^2.
# S21 = N/E, S11 = Fp/E (up to unit-modulus constants).
proc hand::polys {proto} {
    set kf [expr {[dict get $proto eps]*[dict get $proto c]}]
    set Fp [list 0.0 $kf]
    foreach zi [dict get $proto z] { set Fp [cmath::pmul $Fp [list [expr {$zi*$zi}] 0.0 1.0]] }
    set N {1.0}
    foreach pi [dict get $proto p] { set N [cmath::pmul $N [list [expr {$pi*$pi}] 0.0 1.0]] }
    set P [cmath::psub [cmath::pmul $N $N] [cmath::pmul $Fp $Fp]]
    # P is even: roots in x = s^2
    set Q {}
    for {set i 0} {$i < [llength $P]} {incr i 2} { lappend Q [lindex $P $i] }
    set roots {}
    foreach x [cmath::proots $Q] {
        set s [cmath::neg [cmath::sqrt $x]]
        lappend roots $s
    }
    set E [cmath::pscale [cmath::preal [cmath::pfromroots $roots] 1e-7] $kf]
    # consistency: E(s)E(-s) against P
    set chk [cmath::psub [cmath::pmul $E [cmath::pmirror $E]] $P]
    set big 0.0; set err 0.0
    foreach a $P b $chk { set big [expr {max($big, abs($a))}]; set err [expr {max($err, abs($b))}] }
    return [dict create Fp $Fp N $N E $E poles $roots feld_err [expr {$err/$big}]]
}

# Zero-shifting synthesis of the minimum-inductor ladder (shunt C1, series L2||C2,
# shunt C3, series L4||C4, shunt C5, Rs = RL = 1) from Yin = (E+Fp)/(E-Fp).
# order: transmission-zero frequencies in extraction order {w2 w4}.
proc hand::synth {pl order} {
    set E [dict get $pl E]; set Fp [dict get $pl Fp]
    set A [cmath::padd $E $Fp]
    set B [cmath::psub $E $Fp]
    # the s^5 terms cancel exactly in E - Fp (equal leading coefficients)
    set B [lrange $B 0 end-1]
    set el [dict create]; set worst 0.0
    set k 2
    foreach w $order {
        # partial removal of the shunt capacitor: Y - sC has a zero at s = jw
        set Y [cmath::div [cmath::peval $A [list 0.0 $w]] [cmath::peval $B [list 0.0 $w]]]
        set C [expr {[cmath::im $Y]/$w}]
        set worst [expr {max($worst, abs([cmath::re $Y])/abs([cmath::im $Y]))}]
        set A [cmath::psub $A [cmath::pshift [cmath::pscale $B $C] 1]]
        lassign [cmath::pdiv $A [list [expr {$w*$w}] 0.0 1.0]] A rem
        set worst [expr {max($worst, [_relrem $rem $A])}]
        dict set el C[expr {$k-1}] $C
        # Z = B/((s^2+w^2)A): remove the pole at jw as the parallel tank L||C
        set r [cmath::div [cmath::peval $B [list 0.0 $w]] \
                          [cmath::mul [list 0.0 $w] [cmath::peval $A [list 0.0 $w]]]]
        set kr [cmath::re $r]
        set worst [expr {max($worst, abs([cmath::im $r])/abs($kr))}]
        set B [cmath::psub $B [cmath::pshift [cmath::pscale $A $kr] 1]]
        lassign [cmath::pdiv $B [list [expr {$w*$w}] 0.0 1.0]] B rem
        set worst [expr {max($worst, [_relrem $rem $B])}]
        dict set el C$k [expr {1.0/$kr}]
        dict set el L$k [expr {$kr/($w*$w)}]
        dict set el w$k $w
        incr k 2
    }
    # remainder: Y = A/B must be s*C5 + 1/RL
    set B [cmath::ptrim $B]
    if {[llength $B] != 1 || [llength [cmath::ptrim $A]] != 2} {
        error "synthesis: unexpected remainder degrees A=$A B=$B"
    }
    dict set el C[expr {$k-1}] [expr {[lindex $A 1]/[lindex $B 0]}]
    dict set el RL [expr {[lindex $B 0]/[lindex $A 0]}]
    dict set el RS 1.0
    dict set el residual $worst
    return $el
}
proc hand::_relrem {rem q} {
    set a 0.0; set b 0.0
    foreach x $rem { set a [expr {max($a, abs($x))}] }
    foreach x $q { set b [expr {max($b, abs($x))}] }
    expr {$b > 0 ? $a/$b : $a}
}
proc hand::positive {el} {
    foreach k {C1 C2 L2 C3 C4 L4 C5} { if {[dict get $el $k] <= 0} { return 0 } }
    return 1
}

# ------------------------------------------------------------------ netlists
# Both extraction orders of the two finite zeros are synthesised; among the realisable ones
# (all elements positive) the one with the smaller sum of normalised C and L is kept: in the
# gm-C version every C and every L becomes a capacitor (x C0), so this is the smaller total
# capacitance. Returns "" when neither order is realisable; prints both when verbose.
proc hand::choose_ladder {pl z2 z4 {verbose 0}} {
    set el ""; set best 1e99
    foreach order [list [list $z4 $z2] [list $z2 $z4]] {
        set e [synth $pl $order]
        set okp [positive $e]
        set sum 0.0; foreach k {C1 C2 L2 C3 C4 L4 C5} { set sum [expr {$sum + [dict get $e $k]}] }
        if {$verbose} {
            say [format "   order w2=%.4f w4=%.4f: C1 %.4f C2 %.4f L2 %.4f C3 %.4f C4 %.4f L4 %.4f C5 %.4f sum %.4f%s" \
                {*}$order {*}[lmap k {C1 C2 L2 C3 C4 L4 C5} {dict get $e $k}] $sum \
                [expr {$okp ? "" : " (negative element: not realisable)"}]]
        }
        if {$okp && $sum < $best - 1e-9} { set el $e; set best $sum }
    }
    return $el
}

proc hand::ladder_netlist {el} {
    dict with el {}
    return [list {vsrc in 1.0} [list res in n1 $RS] [list cap n1 0 $C1] \
        [list cap n1 n3 $C2] [list ind n1 n3 $L2] [list cap n3 0 $C3] \
        [list cap n3 n5 $C4] [list ind n3 n5 $L4] [list cap n5 0 $C5] [list res n5 0 $RL]]
}

# The 7 OTAs of the floating-capacitor realisation: {name out ctl+ ctl- role}
proc hand::otas {} {
    return {
        {OTA1 n1  in  n1  "source + Rs: Gm(Vin-V1) into node 1"}
        {OTA2 nL2 n1  n3  "L2 integrator: Gm(V1-V3) into CL2"}
        {OTA3 n1  0   nL2 "-I(L2) into node 1: Gm(0-VL2)"}
        {OTA4 n3  nL2 nL4 "I(L2)-I(L4) into node 3: Gm(VL2-VL4)"}
        {OTA5 nL4 n3  n5  "L4 integrator: Gm(V3-V5) into CL4"}
        {OTA6 n5  nL4 0   "I(L4) into node 5: Gm(VL4-0)"}
        {OTA7 n5  0   n5  "RL: Gm(0-V5) into node 5"}
    }
}
# caps: dict C1 C2 C3 C4 C5 CL2 CL4 (F); gms: list of 7 transconductances;
# rout: OTA output resistance (0 = ideal); tau: excess delay per OTA (s)
proc hand::gmc_netlist {caps gms {rout 0} {tau 0.0}} {
    set nl [list {vsrc in 1.0}]
    foreach o [otas] g $gms {
        lassign $o name out cp cm
        lappend nl [list vccs $out 0 $cp $cm $g $tau]
        if {$rout > 0} { lappend nl [list res $out 0 $rout] }
    }
    dict with caps {
        lappend nl [list cap n1 0 $C1] [list cap n1 n3 $C2] [list cap n3 0 $C3] \
            [list cap n3 n5 $C4] [list cap n5 0 $C5] [list cap nL2 0 $CL2] [list cap nL4 0 $CL4]
    }
    return $nl
}

# All-grounded, identical-OTA realisation (for the counting question of step d).
# s*Cm*V = J with the tridiagonal capacitor matrix Cm of nodes 1,3,5 and the OTA
# currents J1 = Gm(Vin-V1-VL2), J3 = Gm(VL2-VL4), J5 = Gm(VL4-V5).  With A = Cm^-1
# (all entries > 0): V_i = sum_j U_ij, s U_ij = A_ij J_j, i.e. nine grounded integrator
# capacitors 1/A_ij each fed by its own copy of the J_j OTAs.  States of column 3 are
# kept inverted (U' = -U) so that every OTA input pair is one (+,-) pair.  The output
# V5 = U51 - U53' + U55 needs an OTA summer loaded by an OTA resistor.
proc hand::grounded_caps {cn C0} {
    dict with cn {
        set Cm [list [list [expr {$C1+$C2}] [expr {-$C2}] 0.0] \
                     [list [expr {-$C2}] [expr {$C2+$C3+$C4}] [expr {-$C4}]] \
                     [list 0.0 [expr {-$C4}] [expr {$C4+$C5}]]]
    }
    set cols {}
    foreach e {{1 0 0} {0 1 0} {0 0 1}} { lappend cols [cmath::solve $Cm $e] }
    set out [dict create]
    foreach i {1 3 5} ii {0 1 2} {
        foreach j {1 3 5} jj {0 1 2} {
            set a [cmath::re [lindex $cols $jj $ii]]
            dict set out U$i$j [expr {$C0/$a}]
        }
    }
    return $out
}
proc hand::grounded_netlist {ucaps CL2 CL4 gm} {
    set nl [list {vsrc in 1.0}]
    set ota {apply {{nlName out p m gm} { upvar 1 $nlName nl; lappend nl [list vccs $out 0 $p $m $gm] }}}
    set count 0
    foreach i {1 3 5} {
        # +J1 into U_i1:  (Vin,U11) (U13',U15) (0,VL2)
        foreach pm {{in U11} {U13 U15} {0 nL2}} { {*}$ota nl U${i}1 {*}$pm $gm; incr count }
        # -J3 into U_i3' :  (VL4,VL2)
        {*}$ota nl U${i}3 nL4 nL2 $gm; incr count
        # +J5 into U_i5:  (VL4,U51) (U53',U55)
        foreach pm {{nL4 U51} {U53 U55}} { {*}$ota nl U${i}5 {*}$pm $gm; incr count }
    }
    # L2: Gm(V1-V3), L4: Gm(V3-V5)
    foreach pm {{U11 U31} {U33 U13} {U15 U35}} { {*}$ota nl nL2 {*}$pm $gm; incr count }
    foreach pm {{U31 U51} {U53 U33} {U35 U55}} { {*}$ota nl nL4 {*}$pm $gm; incr count }
    # output summer: Gm(U51-U53') + Gm(U55-0) into node out, loaded by Gm(0-Vout)
    foreach pm {{U51 U53} {U55 0} {0 out}} { {*}$ota nl out {*}$pm $gm; incr count }
    dict for {k c} $ucaps { lappend nl [list cap $k 0 $c] }
    lappend nl [list cap nL2 0 $CL2] [list cap nL4 0 $CL4]
    return [list $nl $count]
}

# ------------------------------------------------------------------ response metrics
# hcmd: command prefix, [{*}$hcmd f] -> complex transfer; fp passband edge, fs stopband
# edge, fmax top of the stopband search (same frequency unit as hcmd).
# Returns dict dc (dB), pmax pmin ripple peak (dB over (0,fp]), f3 (dc - 3.0103 dB
# crossing above fp), smax (max gain at f >= fs, dB), stop (= dc - smax).
proc hand::gdb {hcmd f} { db [{*}$hcmd $f] }
proc hand::golden {hcmd a b sign} {
    # maximise sign*gdb on [a,b]
    set r 0.6180339887498949
    set x1 [expr {$b - $r*($b-$a)}]; set x2 [expr {$a + $r*($b-$a)}]
    set f1 [expr {$sign*[gdb $hcmd $x1]}]; set f2 [expr {$sign*[gdb $hcmd $x2]}]
    for {set i 0} {$i < 24} {incr i} {
        if {$f1 > $f2} {
            set b $x2; set x2 $x1; set f2 $f1
            set x1 [expr {$b - $r*($b-$a)}]; set f1 [expr {$sign*[gdb $hcmd $x1]}]
        } else {
            set a $x1; set x1 $x2; set f1 $f2
            set x2 [expr {$a + $r*($b-$a)}]; set f2 [expr {$sign*[gdb $hcmd $x2]}]
        }
    }
    expr {$sign*max($f1, $f2)}
}
# extrema of gdb on a grid, refined by golden-section search
proc hand::extrema {hcmd xs} {
    set g {}; foreach x $xs { lappend g [gdb $hcmd $x] }
    set mx [tcl::mathfunc::max {*}$g]; set mn [tcl::mathfunc::min {*}$g]
    set n [llength $xs]
    for {set i 1} {$i < $n-1} {incr i} {
        set a [lindex $g [expr {$i-1}]]; set b [lindex $g $i]; set c [lindex $g [expr {$i+1}]]
        set xa [lindex $xs [expr {$i-1}]]; set xc [lindex $xs [expr {$i+1}]]
        if {$b >= $a && $b >= $c} { set mx [expr {max($mx, [golden $hcmd $xa $xc 1])}] }
        if {$b <= $a && $b <= $c} { set mn [expr {min($mn, [golden $hcmd $xa $xc -1])}] }
    }
    return [list $mx $mn]
}
proc hand::metrics {hcmd fp fs fmax} {
    set dc [gdb $hcmd [expr {$fp*1e-4}]]
    lassign [extrema $hcmd [linspace [expr {$fp*1e-4}] $fp 90]] pmax pmin
    # -3 dB crossing (relative to the circuit's own dc gain) above the passband edge
    set target [expr {$dc - 10.0*log10(2.0)}]
    set lo $fp; set hi $fp
    while {[gdb $hcmd $hi] > $target} {
        set lo $hi; set hi [expr {$hi*1.02}]
        if {$hi > 100*$fp} { error "metrics: no -3 dB crossing" }
    }
    for {set i 0} {$i < 50} {incr i} {
        set mid [expr {($lo+$hi)/2.0}]
        if {[gdb $hcmd $mid] > $target} { set lo $mid } else { set hi $mid }
    }
    set f3 [expr {($lo+$hi)/2.0}]
    lassign [extrema $hcmd [logspace $fs $fmax 120]] smax
    return [dict create dc $dc pmax $pmax pmin $pmin ripple [expr {$pmax-$pmin}] \
        peak [expr {$pmax-$dc}] f3 $f3 smax $smax stop [expr {$dc-$smax}]]
}

# transfer functions used as hcmd
proc hand::h_norm {cm w} { dict get [nodal::solvec $cm [expr {$w/(2.0*$hand::pi)}]] n5 }
proc hand::h_node {cm node f} { dict get [nodal::solvec $cm $f] $node }

# ------------------------------------------------------------------ c. table note
proc hand::table_note {} {
    say "   No published table of normalised 5th-order elliptic ladder element values"
    say "   (Zverev / Saal) was found with the search tools available, so no table check"
    say "   (tests/fixtures/elliptic5_table.txt) was written; none was invented.  The"
    say "   synthesis is verified instead by its own response (step b), by the"
    say "   Feldtkeller residual and by the zero-shifting remainders printed above."
}

# ------------------------------------------------------------------ main
proc hand::main {argv} {
    variable pi; variable n; variable Ap; variable As_target; variable nfail; variable res
    array set o [env::opts {-gm 10e-6 -out "" -fc 2e6 -unit 16e-15 -plant "" -plantfrac 0.05 -point "" -cin 68e-15 -cout 69e-15} $argv]
    if {$o(-out) eq ""} {
        set o(-out) [file join [file dirname [file normalize [info script]]] .. run hand filter.res]
    }
    stamp::write [stamp::of $o(-out)] [expr {$o(-point) eq "" ? "hand" : $o(-point)}]
    set Gm [expr {double($o(-gm))}]; set fc [expr {double($o(-fc))}]; set Cu [expr {double($o(-unit))}]
    set t0 [clock milliseconds]

    # ---------------------------------------------------------------- a
    hdr "a. Prototype: 5th-order elliptic (Cauer) low-pass, doubly terminated, Rs = RL = 1"
    say "   Choice: Ap = $Ap dB ripple (reflection coefficient [format %.1f [expr {100*sqrt(1-pow(10,-$Ap/10.0))}]] %), As >= $As_target dB."
    say "   Why: a 0.1 dB ripple keeps the ideal passband error well inside the 0.1 dB gain"
    say "   budget left for OTA mismatch and finite Rout (step g), and a small ripple gives"
    say "   the ladder its lowest passband sensitivity; 45 dB of stopband rejection is"
    say "   about the -40 dB THD floor quoted for the thesis filter plus margin, and is what"
    say "   a 5th-order elliptic reaches with a moderate transition ratio ws/wp."
    set ws [min_ws $n $Ap $As_target]
    set ws [expr {ceil($ws*1000.0)/1000.0}]      ;# round the edge up to 3 decimals
    set proto [elliptic $n $Ap $ws]
    set As [dict get $proto As]
    say [format "   ws/wp = %.4f (smallest, rounded up to 1e-3, giving As >= %.0f dB)" $ws $As_target]
    say [format "   eps = %.5f   As (analytic, from F(ws)) = %.3f dB" [dict get $proto eps] $As]
    say "   reflection zeros (rad/s, wp = 1): 0 [join [lmap z [dict get $proto z] {format %.6f $z}]]"
    say "   transmission zeros (rad/s):       [join [lmap p [dict get $proto p] {format %.6f $p}]] and infinity"
    put proto.n $n; put proto.Ap_dB $Ap; put proto.As_target_dB $As_target; put proto.As_dB [format %.4f $As]; put proto.ws [format %.6f $ws]
    set pl [polys $proto]
    say [format "   E(s) poles: %s" [join [lmap s [dict get $pl poles] {cmath::fmt $s %.5f}] ", "]]
    say [format "   Feldtkeller check |E(s)E(-s) - N^2 + Fp^2| / max|coef| = %.2e" [dict get $pl feld_err]]
    # extraction order: both orders tried; keep those with all-positive elements
    set z2 [lindex [dict get $proto p] 0]; set z4 [lindex [dict get $proto p] 1]
    set el [choose_ladder $pl $z2 $z4 1]
    if {$el ne ""} {
        say [format "   kept: w2 = %.4f, w4 = %.4f.  (With equal terminations the two orders give the" [dict get $el w2] [dict get $el w4]]
        say "   same ladder reversed end for end, equal sums; the first order is kept.)"
    }
    if {$el eq ""} { puts "   FATAL: no realisable extraction order"; exit 1 }
    say "   Ladder element values (normalised: Rs = RL = 1 ohm, wp = 1 rad/s):"
    say [format "     C1 = %.5f F" [dict get $el C1]]
    say [format "     L2 = %.5f H  || C2 = %.5f F   (resonance %.5f rad/s)" [dict get $el L2] [dict get $el C2] [dict get $el w2]]
    say [format "     C3 = %.5f F" [dict get $el C3]]
    say [format "     L4 = %.5f H  || C4 = %.5f F   (resonance %.5f rad/s)" [dict get $el L4] [dict get $el C4] [dict get $el w4]]
    say [format "     C5 = %.5f F" [dict get $el C5]]
    say [format "     RL = %.6f ohm from the last remainder (must be 1); max extraction residual %.1e" \
        [dict get $el RL] [dict get $el residual]]
    check "synthesised load equals the source resistance" [expr {abs([dict get $el RL]-1.0) < 1e-6}] \
        [format "RL = %.8f" [dict get $el RL]]
    foreach k {C1 C2 L2 C3 C4 L4 C5} { put ladder.$k [format %.6f [dict get $el $k]] }

    # ---------------------------------------------------------------- b
    hdr "b. Ladder response from the nodal solver (normalised)"
    set lcm [nodal::compile [ladder_netlist $el]]
    set mL [metrics [list hand::h_norm $lcm] 1.0 $ws [expr {20.0*$ws}]]
    set w3 [dict get $mL f3]
    say [format "   passband gain (dc)      %8.4f dB   (ideal 20log(1/2) = %.4f dB)" [dict get $mL dc] [expr {20*log10(0.5)}]]
    say [format "   passband ripple         %8.4f dB   (prototype Ap = %.4f dB)" [dict get $mL ripple] $Ap]
    say [format "   stopband min atten.     %8.3f dB   for w >= ws = %.4f (prototype As = %.3f dB)" [dict get $mL stop] $ws $As]
    say [format "   -3 dB (re passband)     %8.5f rad/s = %.5f * wp" $w3 $w3]
    check "ladder passband ripple equals Ap (tol 0.002 dB)" [expr {abs([dict get $mL ripple]-$Ap) < 0.002}] \
        [format "%.4f vs %.4f dB" [dict get $mL ripple] $Ap]
    check "ladder stopband attenuation equals As (tol 0.05 dB)" [expr {abs([dict get $mL stop]-$As) < 0.05}] \
        [format "%.3f vs %.3f dB" [dict get $mL stop] $As]
    check "ladder dc gain is -6.02 dB (tol 0.001 dB)" [expr {abs([dict get $mL dc]-20*log10(0.5)) < 0.001}] \
        [format "%.4f dB" [dict get $mL dc]]
    put ladder.ripple_dB [format %.5f [dict get $mL ripple]]
    put ladder.stop_dB [format %.4f [dict get $mL stop]]
    put ladder.w3db [format %.6f $w3]

    # ---------------------------------------------------------------- c
    hdr "c. Published-table check"
    table_note
    put table.checked 0

    # ---------------------------------------------------------------- d
    hdr "d. Signal-flow-graph gm-C mapping (identical OTAs, R = 1/Gm)"
    set w0 [expr {2.0*$pi*$fc/$w3}]
    set fp [expr {$fc/$w3}]; set fsb [expr {$fp*$ws}]
    set C0 [expr {$Gm/$w0}]
    say [format "   frequency scale: wp = 1 -> fp = %.4f MHz so that f(-3 dB) = %.3f MHz" [expr {$fp/1e6}] [expr {$fc/1e6}]]
    say [format "   impedance scale: 1 ohm -> 1/Gm = %.4g kohm (Gm = %.4g uS); unit C -> C0 = Gm/w0 = %.4f pF" \
        [expr {1e-3/$Gm}] [expr {$Gm*1e6}] [expr {$C0*1e12}]]
    say "   node caps C1, C3, C5 = c_i*C0 (grounded); C2, C4 = c_i*C0 floating between the"
    say "   node integrators; inductors -> grounded caps CL = Gm^2*L = l_i*C0 on the"
    say "   current-signal nodes VL = I_L/Gm."
    say ""
    say "   Can identical single-output OTAs with only GROUNDED capacitors realise the"
    say "   elliptic zeros?  With floating C2, C4 removed, node equations become"
    say "     s(C1+C2)V1 - sC2 V3 = J1,  s(C2+C3+C4)V3 - sC2 V1 - sC4 V5 = J3,  s(C4+C5)V5 - sC4 V3 = J5"
    say "   The sC2 V3 term is a derivative ('1/(1/s)').  With integrators only, the states"
    say "   must be V = Cm^-1 J / s with the full inverse of the tridiagonal capacitor matrix:"
    say "   each node integrates a WEIGHTED sum of J1, J3, J5 (weights = entries of Cm^-1,"
    say "   irrational ratios).  Identical OTAs cannot realise weights, so either (a) OTAs"
    say "   with ratioed Gm (then not all identical) or (b) one grounded integrator per"
    say "   weight (cap 1/A_ij, weight carried by the capacitor) and OTA summers.  Counts"
    say "   with single-output, differential-input OTAs (one OTA adds one (+,-) input pair):"
    say "   (i)  floating C2, C4: node 1 needs Gm(Vin-V1) and Gm(0-VL2) (2 OTAs: node 1 has"
    say "        three input signals), node 3 one Gm(VL2-VL4), node 5 Gm(VL4-0) + RL Gm(0-V5)"
    say "        (2), each inductor one Gm(Va-Vb) (2): 7 OTAs, 5 grounded + 2 floating caps."
    say "        Node 5 can merge to Gm(VL4-V5) (6 OTAs); the thesis count of 7 keeps the"
    say "        load termination as its own OTA, symmetric with the source end."
    say "        Seven does NOT need a two-output OTA: each inductor current reaches its two"
    say "        end nodes through the differential input of the OTA that feeds node 3."
    say "   (ii) all grounded, identical OTAs, exact (b): see the count below; with ratioed"
    say "        OTAs (a): 3 node + 2 inductor integrators (5 caps), 12 OTAs driving the node"
    say "        integrators (J1 needs 2, J3 1, J5 1, in each of the 3 rows) + 2 = 14 OTAs"
    say "        of which 8 have non-unit Gm ratios -> not identical."
    set cn [dict create C1 [dict get $el C1] C2 [dict get $el C2] C3 [dict get $el C3] \
        C4 [dict get $el C4] C5 [dict get $el C5]]
    set caps [dict create]
    foreach k {C1 C2 C3 C4 C5} { dict set caps $k [expr {[dict get $el $k]*$C0}] }
    dict set caps CL2 [expr {[dict get $el L2]*$C0}]
    dict set caps CL4 [expr {[dict get $el L4]*$C0}]
    set gms [lrepeat 7 $Gm]
    set ucaps [grounded_caps $cn $C0]
    lassign [grounded_netlist $ucaps [dict get $caps CL2] [dict get $caps CL4] $Gm] gnl gcount
    set ctot 0.0; dict for {k c} $caps { set ctot [expr {$ctot + $c}] }
    set gtot [expr {[dict get $caps CL2] + [dict get $caps CL4]}]
    dict for {k c} $ucaps { set gtot [expr {$gtot + $c}] }
    set gcaps [expr {[dict size $ucaps] + 2}]
    say [format "   (ii) built and solved here: %d identical OTAs, %d grounded caps, total %.3f pF" \
        $gcount $gcaps [expr {$gtot*1e12}]]
    say [format "        (9 integrators x their J copies: 3x(3+1+2) = 18, L2/L4 inputs 3+3, output"]
    say [format "        summer 3); cost vs (i): power x%.2f (OTA count), capacitance x%.2f" \
        [expr {$gcount/7.0}] [expr {$gtot/$ctot}]]
    say "        integrator caps U_ij (pF): [join [lmap {k c} $ucaps {format %s=%.2f $k [expr {$c*1e12}]}] { }]"
    say "        (the small off-diagonal entries of Cm^-1 give the very large caps)"
    say "   Decision: realisation (i), floating C2 and C4 (as in the thesis), 7 identical"
    say "   single-output OTAs, 7 capacitors (5 grounded, 2 floating MIM)."
    say ""
    say "   OTA list (Iout = Gm*(Vp-Vm) into the named node):"
    foreach ot [otas] { lassign $ot name out p m role; say [format "     %-5s out %-4s Vp %-4s Vm %-4s %s" $name $out $p $m $role] }
    # unit cells
    set side [expr {sqrt($Cu/2e-15)}]
    say ""
    say [format "   Unit cell: cap_mim_m3_1 square %.2f um x %.2f um at 2 fF/um^2 = %.1f fF" $side $side [expr {$Cu*1e15}]]
    # OTA pin capacitances on each node (to ground: the OTA's inputs and outputs), absorbed
    # into that node's grounded capacitor: drawn = value - parasitic, rounded to units; the
    # rounded value below is drawn + parasitic, what the node integrates on
    set par [dict create]
    foreach {k node} {C1 n1 C3 n3 C5 n5 CL2 nL2 CL4 nL4} {
        set nin 0; set nout 0
        foreach ot [otas] {
            lassign $ot name out p m
            if {$out eq $node} { incr nout }
            foreach x [list $p $m] { if {$x eq $node} { incr nin } }
        }
        dict set par $k [expr {$nin * double($o(-cin)) + $nout * double($o(-cout))}]
        dict set parn $k "${nin}in+${nout}out"
    }
    say [format "   OTA pin capacitances absorbed: cin %.1f fF, cout %.1f fF per pin (extracted OTA, tt)" \
        [expr {$o(-cin)*1e15}] [expr {$o(-cout)*1e15}]]
    say "   cap    type       value (pF)  OTA pins (pF)  units  drawn (pF)  drawn+pins (pF)  error"
    set rcaps [dict create]; set nunits 0
    foreach k {C1 C2 C3 C4 C5 CL2 CL4} {
        set c [dict get $caps $k]
        set p [expr {[dict exists $par $k] ? [dict get $par $k] : 0.0}]
        # an even count: the common-centroid array (filter/caparray.tcl) places units in
        # point-symmetric pairs (one odd count at most could take the centre site)
        set nu [expr {max(2, 2 * int(round(($c - $p)/$Cu/2.0)))}]
        set cr [expr {$nu*$Cu + $p}]; dict set rcaps $k $cr; incr nunits $nu
        set type [expr {$k in {C2 C4} ? "floating" : "grounded"}]
        say [format "   %-5s  %-9s  %10.4f  %13s  %5d  %10.4f  %15.4f  %+6.2f %%" $k $type [expr {$c*1e12}] \
            [expr {$p > 0 ? [format "%.4f %s" [expr {$p*1e12}] [dict get $parn $k]] : "-"}] $nu [expr {$nu*$Cu*1e12}] [expr {$cr*1e12}] [expr {100*($cr/$c-1)}]]
        put gmc.${k}_pins_pF [format %.5f [expr {$p*1e12}]]
        put gmc.${k}_pF [format %.5f [expr {$c*1e12}]]
        put gmc.${k}_units $nu
    }
    set rtot [expr {$nunits*$Cu}]
    say [format "   total %.4f pF ideal, %d units = %.4f pF drawn; MIM area %.0f um^2 (units only)" \
        [expr {$ctot*1e12}] $nunits [expr {$rtot*1e12}] [expr {$rtot/2e-15}]]
    put gmc.unit_fF [format %.3f [expr {$Cu*1e15}]]
    put gmc.n_ota 7; put gmc.n_cap 7; put gmc.n_cap_floating 2
    put gmc.ctot_pF [format %.4f [expr {$ctot*1e12}]]
    put gmc.ctot_units $nunits
    put gmc.C0_pF [format %.5f [expr {$C0*1e12}]]
    put gmc.gm_S $Gm
    put grounded.n_ota $gcount; put grounded.n_cap $gcaps; put grounded.ctot_pF [format %.4f [expr {$gtot*1e12}]]
    put grounded.ota_ratio [format %.3f [expr {$gcount/7.0}]]; put grounded.cap_ratio [format %.3f [expr {$gtot/$ctot}]]

    # ---------------------------------------------------------------- e
    hdr "e. gm-C response (ideal VCCS OTAs, ideal caps) vs the LC ladder"
    set pcaps $caps
    if {$o(-plant) ne ""} {
        if {![dict exists $caps $o(-plant)]} { puts stderr "hand.tcl: -plant wants one of [dict keys $caps]"; exit 2 }
        dict set pcaps $o(-plant) [expr {[dict get $caps $o(-plant)]*(1.0+$o(-plantfrac))}]
        say [format "   PLANTED FAULT: %s scaled by %+.1f %%" $o(-plant) [expr {100*$o(-plantfrac)}]]
    }
    set gcm [nodal::compile [gmc_netlist $pcaps $gms]]
    set grm [nodal::compile $gnl]
    set dmax 0.0; set gdmax 0.0; set fworst 0
    foreach f [logspace [expr {0.01*$fc}] [expr {10*$fc}] 301] {
        set hl [db [h_norm $lcm [expr {2*$pi*$f/$w0}]]]
        set d [expr {abs([db [h_node $gcm n5 $f]] - $hl)}]
        if {$d > $dmax} { set dmax $d; set fworst $f }
        set gdmax [expr {max($gdmax, abs([db [h_node $grm out $f]] - $hl))}]
    }
    say [format "   max |gm-C - LC| over 0.01..10 fc (301 log points): %.2e dB (at %.4g MHz)" $dmax [expr {$fworst/1e6}]]
    say [format "   same for the all-grounded %d-OTA realisation (ii): %.2e dB" $gcount $gdmax]
    put gmc.match_max_dB [format %.3e $dmax]
    set ok [check "gm-C (floating C2, C4) matches the LC ladder within 0.01 dB" [expr {$dmax < 0.01}] [format "%.2e dB" $dmax]]
    check "all-grounded realisation (ii) matches the LC ladder within 0.01 dB" [expr {$gdmax < 0.01}] [format "%.2e dB" $gdmax]
    if {!$ok} {
        write_res $o(-out) $o(-point)
        say "hand.tcl: FAIL ($nfail check(s) failed)"
        exit 1
    }
    set hc [list hand::h_node $gcm n5]
    set fmax [expr {20.0*$fsb}]
    set mN [metrics $hc $fp $fsb $fmax]
    set rcm [nodal::compile [gmc_netlist $rcaps $gms]]
    set mR [metrics [list hand::h_node $rcm n5] $fp $fsb $fmax]
    say "   metric                      ideal caps    unit-rounded   change"
    say [format "   passband gain (dB)         %10.4f    %10.4f    %+8.4f" [dict get $mN dc] [dict get $mR dc] [expr {[dict get $mR dc]-[dict get $mN dc]}]]
    say [format "   passband ripple (dB)       %10.4f    %10.4f    %+8.4f" [dict get $mN ripple] [dict get $mR ripple] [expr {[dict get $mR ripple]-[dict get $mN ripple]}]]
    say [format "   -3 dB cutoff (MHz)         %10.5f    %10.5f    %+8.3f %%" [expr {[dict get $mN f3]/1e6}] [expr {[dict get $mR f3]/1e6}] [expr {100*([dict get $mR f3]/[dict get $mN f3]-1)}]]
    say [format "   stopband rejection (dB)    %10.3f    %10.3f    %+8.3f   (f >= %.4f MHz)" [dict get $mN stop] [dict get $mR stop] [expr {[dict get $mR stop]-[dict get $mN stop]}] [expr {$fsb/1e6}]]
    say "   note: the prototype meets As with almost no margin at ws, and the attenuation at"
    say "   the stopband edge moves with the notch frequencies (C2/CL2, C4/CL4 products), so"
    say "   sub-percent capacitor errors cost tenths of a dB there (see also step g (ii))."
    put resp.gain_dB [format %.5f [dict get $mN dc]]
    put resp.ripple_dB [format %.5f [dict get $mN ripple]]
    put resp.stop_dB [format %.4f [dict get $mN stop]]
    put resp.f3db_Hz [format %.1f [dict get $mN f3]]
    put resp.fp_Hz [format %.1f $fp]
    put resp.fs_Hz [format %.1f $fsb]
    put rounded.ripple_dB [format %.5f [dict get $mR ripple]]
    put rounded.stop_dB [format %.4f [dict get $mR stop]]
    put rounded.f3db_Hz [format %.1f [dict get $mR f3]]
    put rounded.gain_dB [format %.5f [dict get $mR dc]]

    # ---------------------------------------------------------------- f
    hdr "f. Cutoff versus Gm/C"
    set k0 [expr {[dict get $mN f3]/($Gm/$C0)}]
    set k1 [expr {[dict get $mN f3]/($Gm/[dict get $caps C1])}]
    say [format "   fc = %.5f * Gm/C0  (C0 = Gm/w0 = %.4f pF, the 1-F prototype unit)" $k0 [expr {$C0*1e12}]]
    say [format "   fc = %.5f * Gm/C1  (C1 = %.4f pF)" $k1 [expr {[dict get $caps C1]*1e12}]]
    say "   all caps fixed (unit-rounded), fc proportional to Gm:"
    set f3r [dict get $mR f3]
    foreach ft {1.6e6 2.0e6 2.4e6} {
        set g [expr {$Gm*$ft/$f3r}]
        say [format "     fc = %.1f MHz  needs Gm = %.3f uS" [expr {$ft/1e6}] [expr {$g*1e6}]]
        put tune.gm_[format %.1f [expr {$ft/1e6}]]MHz_S [format %.5e $g]
    }
    put tune.fc_per_gm_over_C0 [format %.6f $k0]
    put tune.fc_per_gm_over_C1 [format %.6f $k1]

    # ---------------------------------------------------------------- g
    hdr "g. Sensitivities (ideal caps, metrics relative to the nominal gm-C response)"
    set dc0 [dict get $mN dc]; set rip0 [dict get $mN ripple]; set f30 [dict get $mN f3]; set pk0 [dict get $mN peak]
    set eval {apply {{nl fp fsb fmax} {
        hand::metrics [list hand::h_node [nodal::compile $nl] n5] $fp $fsb $fmax }}}
    # (i)
    set m1 [{*}$eval [gmc_netlist $caps [lrepeat 7 [expr {1.01*$Gm}]]] $fp $fsb $fmax]
    say [format "   (i)  all Gm +1 %%:  fc %+.3f %%, gain %+.4f dB, ripple %+.4f dB" \
        [expr {100*([dict get $m1 f3]/$f30-1)}] [expr {[dict get $m1 dc]-$dc0}] [expr {[dict get $m1 ripple]-$rip0}]]
    put sens.allgm1pct_dfc_pct [format %.4f [expr {100*([dict get $m1 f3]/$f30-1)}]]
    put sens.allgm1pct_dgain_dB [format %.5f [expr {[dict get $m1 dc]-$dc0}]]
    # (ii)
    say "   (ii) one OTA Gm +5 %:"
    say "        OTA    dfc (%)   dgain (dB)  ripple (dB)  dstop (dB)"
    set worst {}; set wr -1
    for {set i 0} {$i < 7} {incr i} {
        set g $gms; lset g $i [expr {1.05*$Gm}]
        set mi [{*}$eval [gmc_netlist $caps $g] $fp $fsb $fmax]
        set dfc [expr {100*([dict get $mi f3]/$f30-1)}]
        set dg [expr {[dict get $mi dc]-$dc0}]
        set ds [expr {[dict get $mi stop]-[dict get $mN stop]}]
        say [format "        OTA%d  %+8.3f   %+9.4f   %9.4f   %+9.3f" [expr {$i+1}] $dfc [expr {abs($dg) < 5e-5 ? 0.0 : $dg}] [dict get $mi ripple] $ds]
        set score [expr {max(abs($dg), [dict get $mi ripple]-$rip0)}]
        if {$score > $wr} { set wr $score; set worst [list [expr {$i+1}] $dfc $dg [dict get $mi ripple]] }
        put sens.ota[expr {$i+1}]_gm5pct_dfc_pct [format %.4f $dfc]
        put sens.ota[expr {$i+1}]_gm5pct_dgain_dB [format %.5f $dg]
        put sens.ota[expr {$i+1}]_gm5pct_ripple_dB [format %.5f [dict get $mi ripple]]
    }
    lassign $worst wi wdfc wdg wrip
    say [format "        worst (largest gain or ripple error): OTA%d: dfc %+.3f %%, gain %+.4f dB, ripple %.4f dB" $wi $wdfc $wdg $wrip]
    put sens.gm5pct_worst_ota $wi
    put sens.gm5pct_worst_ripple_dB [format %.5f $wrip]
    put sens.gm5pct_worst_dgain_dB [format %.5f $wdg]
    # (iii) finite output resistance: bisection on log(Gm*Rout)
    set okrout {apply {{A caps gms Gm fp fsb fmax Ap dc0 eval} {
        set m [{*}$eval [hand::gmc_netlist $caps $gms [expr {$A/$Gm}]] $fp $fsb $fmax]
        list [expr {[dict get $m ripple] <= $Ap + 0.1 && abs([dict get $m dc]-$dc0) <= 0.1}] $m }}}
    set lo [expr {log(3.0)}]; set hi [expr {log(1e6)}]
    for {set i 0} {$i < 22} {incr i} {
        set mid [expr {($lo+$hi)/2.0}]
        lassign [{*}$okrout [expr {exp($mid)}] $caps $gms $Gm $fp $fsb $fmax $Ap $dc0 $eval] ok
        if {$ok} { set hi $mid } else { set lo $mid }
    }
    set Amin [expr {exp($hi)}]
    lassign [{*}$okrout $Amin $caps $gms $Gm $fp $fsb $fmax $Ap $dc0 $eval] - mA
    say [format "   (iii) Rout at every OTA output: min Gm*Rout = %.1f (%.1f dB) for ripple <= Ap+0.1 dB and |dgain| <= 0.1 dB" \
        $Amin [expr {20*log10($Amin)}]]
    say [format "         at that value: gain %+.4f dB, ripple %.4f dB, fc %+.3f %%;  Rout >= %.3g Mohm at Gm = %.4g uS" \
        [expr {[dict get $mA dc]-$dc0}] [dict get $mA ripple] [expr {100*([dict get $mA f3]/$f30-1)}] \
        [expr {$Amin/$Gm/1e6}] [expr {$Gm*1e6}]]
    put sens.min_gmrout [format %.2f $Amin]
    put sens.min_rout_ohm [format %.4e [expr {$Amin/$Gm}]]
    # (iv) excess delay per OTA: peaking (max passband gain - dc gain) grows by 0.5 dB
    set pk {apply {{tau caps gms fp fsb fmax eval} {
        set m [{*}$eval [hand::gmc_netlist $caps $gms 0 $tau] $fp $fsb $fmax]
        list [dict get $m peak] $m }}}
    set lo 0.0; set hi [expr {0.2/(2*$hand::pi*$fc)}]
    for {set i 0} {$i < 22} {incr i} {
        set mid [expr {($lo+$hi)/2.0}]
        lassign [{*}$pk $mid $caps $gms $fp $fsb $fmax $eval] p
        if {$p - $pk0 < 0.5} { set lo $mid } else { set hi $mid }
    }
    set tau $lo
    lassign [{*}$pk $tau $caps $gms $fp $fsb $fmax $eval] p mt
    say [format "   (iv) excess delay per OTA for +0.5 dB peaking: tau = %.3f ns" [expr {$tau*1e9}]]
    say [format "        = %.2f deg of excess phase per OTA at fc, = %.3f %% of 1/(2 pi fc); fc then %+.2f %%" \
        [expr {360.0*$fc*$tau}] [expr {100*$tau*2*$pi*$fc}] [expr {100*([dict get $mt f3]/$f30-1)}]]
    say [format "        equivalently an OTA non-dominant pole above %.1f MHz (tau ~ 1/(2 pi fnd))" [expr {1.0/(2*$pi*$tau)/1e6}]]
    put sens.max_tau_s [format %.4e $tau]
    put sens.max_excess_phase_deg_at_fc [format %.3f [expr {360.0*$fc*$tau}]]

    # ---------------------------------------------------------------- h
    hdr "h. Results"
    put check.nfail $nfail
    write_res $o(-out) $o(-point)
    say "   wrote [file normalize $o(-out)] ([expr {[llength $res]/2}] figures)"
    say [format "   run time %.1f s" [expr {([clock milliseconds]-$t0)/1000.0}]]
    if {$nfail} { say "hand.tcl: FAIL ($nfail check(s) failed)"; exit 1 }
    say "hand.tcl: PASS"
}

proc hand::write_res {file point} {
    variable res
    file mkdir [file dirname $file]
    set fh [open $file w]
    foreach {k v} $res {
        if {$point ne ""} { puts $fh "$point $k $v" } else { puts $fh "$k $v" }
    }
    close $fh
}

# run main only when executed directly (filter/noise.tcl sources this file for its procs)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $here .. lib env.tcl]
    hand::main $argv
}
