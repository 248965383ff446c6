# r2r OTA hand analysis, part two (sourced by r2r/hand.tcl): the report at typical, with the
# PVT extremes of r2r/hand.tcl's table. dc_report: sections 1-4 (pair, level shift and
# handover, shifted path's Gm, tuning law) from the per-point results; ac_report: sections
# 5-9, the small-signal figures and the budget (output resistance and swing, excess phase at
# 2.4 MHz, white noise, power) and the topology choice. Capacitances are gate capacitances
# Cox W L (2/3 of it for a saturated device's Cgs, Meyer's split in triode), Cox = epsrox
# eps0 / toxe of each model in the kit's
# models_fet.spice; the MIM capacitor is the kit's sw_cap_mim_ca (W + dw)(L + dw). Junction,
# resistor-body and wiring capacitances are not in these estimates (they add lag).

namespace eval r2r_hand { variable kitcache "" }

proc r2r_hand::kit {file} {
    set f [open [file join [env::pdk] libs.tech combined continuous $file] r]; set t [read $f]; close $f; return $t
}
# Cox (F/um^2) of a model from its toxe and epsrox in the kit
proc r2r_hand::cox {m} {
    variable kitcache
    if {$kitcache eq ""} { set kitcache [kit models_fet.spice] }
    if {![regexp -indices "\\.subckt\\s+sky130_fd_pr__${m}\\s" $kitcache at]} { error "no $m in models_fet.spice" }
    regexp -start [lindex $at 0] {epsrox\s*=\s*([0-9.eE+-]+)\s+toxe\s*=\s*([0-9.eE+-]+)} $kitcache -> er tox
    expr {$er*8.854187817e-12/$tox*1e-12}
}
proc r2r_hand::cgate {name} { lassign [dv $name] m W L; expr {[cox $m]*$W*$L} }
# Meyer: Cgs, Cgd of a gate of total C at overdrive vov and |VDS| vds
proc r2r_hand::meyer {C vov vds} {
    if {$vds >= $vov} { return [list [expr {2.0/3*$C}] 0.0] }
    set den [expr {(2*$vov - $vds)**2}]
    list [expr {2.0/3*$C*(1 - ($vov - $vds)**2/$den)}] [expr {2.0/3*$C*(1 - $vov**2/$den)}]
}
proc r2r_hand::cdg {} {
    set t [kit parameters_cap_nom.spice]
    regexp {sw_cap_mim_ca\s*=\s*\{?\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)} $t -> ca
    regexp {sw_cap_mim_dw\s*=\s*\{?\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)} $t -> dw
    foreach {n W mf role} $r2r_sizes::caps { if {$n eq "CDG"} break }
    expr {$ca*($W + $dw*1e6)**2*$mf}
}
# The r2r bench's results in this run root (r2r/sch/r2r.res), "" when there are none.
proc r2r_hand::simres {} {
    set rf [file join $env::run r2r sch r2r.res]
    expr {[file exists $rf] ? [ngspice::load $rf] : ""}
}
# The schematic's operating point at typical, measured, when this run root holds the r2r bench's
# results (its vt at typical) and its netlist (netlist/sub/r2r.spice), and -simop is not 0: one
# ngspice op of the bench's circuit (r2r_bench::circuit: CM and out at VDD/2, vd 0) at that vt.
# Returns {vt V dev {gds gm gmbs vds id} ...} for the side-2 output devices (|VDS|, |ID|), or "".
proc r2r_hand::simop {} {
    variable o; variable fetd
    if {[info exists o(-simop)] && !$o(-simop)} { return "" }
    set net [file join $env::run netlist sub r2r.spice]; set typ $corners::typical
    set sb [simres]
    if {$sb eq "" || ![file exists $net] || ![dict exists $sb $typ vt]} { return "" }
    set vt [dict get $sb $typ vt]
    if {[catch {
        namespace eval :: [list source [file join $env::root r2r bench.tcl]]
        set devs {MP2 MC2 MD2 ME2 MM2C MM2}; set ctl "alter vvt dc = $vt\nop\n"
        foreach n $devs {
            set m [lindex [dict get $fetd $n] 0]; set i "@m.xdut.x[string tolower $n].msky130_fd_pr__$m"
            foreach q {gds gm gmbs vds id} { append ctl "let x = abs($i\[$q\])\necho @@R ${n}_$q \$&x\n" }
        }
        set r [ngspice::run -block r2r -view hand -name op -circuit [r2r_bench::circuit $net] -control $ctl -points [list $typ]]
        set f [dict get $r $typ]; set op [dict create vt $vt]
        foreach n $devs { foreach q {gds gm gmbs vds id} { dict set op $n $q [dict get $f ${n}_$q] } }
    } err]} { puts "   (schematic op failed: [string range $err 0 200])"; return "" }
    return $op
}
proc r2r_hand::arg {re im} { expr {atan2($im, $re)*180/acos(-1)} }
proc r2r_hand::fig {block name {bench hand}} { expr {[catch {ngspice::hand $block $name $bench} v] ? "" : $v} }

proc r2r_hand::dc_report {tt all wfail hfail rfail tfail vin_top} {
    variable o; variable fetd; set sw $o(-swing)
    dict with tt {}
    puts "\n== 1. Pair (tt_27_1.80 unless a range is given)"
    puts [format "   R = %.1f kohm (rsh_high_po %.1f ohm/sq x %.0f squares); native W/L %.1f at It = %.1f uA: gm = %.1f uS, eta = %.3f" \
        [expr {$R/1e3}] [f rsh_high_po] [expr {$R/[f rsh_high_po]}] [wl MA1] [expr {$It*1e6}] [expr {$gmn*1e6}] $eta]
    puts [format "   Gm_pair = 2/((1+eta) R + 2/gm) = %.2f uS (without the body effect %.2f uS); over PVT %.2f (%s) .. %.2f (%s) uS" [expr {$gmp*1e6}] \
        [expr {2e6/($R + 2/$gmn)}] [expr {[lindex [ext $all gmp min] 0]*1e6}] [lindex [ext $all gmp min] 1] [expr {[lindex [ext $all gmp max] 0]*1e6}] [lindex [ext $all gmp max] 1]]
    puts [format "   degeneration factor gm/Gm_pair = %.2f; i_peak at vd %.2f V = %.2f uA = %.2f It" [expr {$gmn/$gmp}] [expr {2*$sw}] [expr {$ipk*1e6}] [expr {$ipk/$It}]]
    puts [format "   eps of the pair alone at |vd| <= %.2f V: %.2f %% (EKV device), %.2f %% (square law); worst %.2f %% (%s)" [expr {2*$sw}] \
        [expr {$eps*100}] [expr {$eps_sl*100}] [expr {[lindex [ext $all eps max] 0]*100}] [lindex [ext $all eps max] 1]]
    puts "\n== 2. Level shift and handover"
    puts [format "   follower |VGS| (W/L %.0f, %.1f uA, body to source) %.3f V; top input of the shifted path VDD - Vdsat(MS) - |VGS| = %.3f V" [wl MF1] [expr {[cur MS1]*1e6}] $vgp $top]
    puts [format "   lowest input of the direct path Vdsat(MT) + VGS_nat(It - i_peak) = %.3f V; vref = %.3f V, handover CM vref + VGS_nat(It) = %.3f V" $low $vref $vhand]
    puts [format "   handover over PVT %.3f (%s) .. %.3f (%s) V; shifted path's low tail margin vref - i_peak R/2 - Vdsat(MT): %+.3f V (worst %+.3f, %s)" \
        {*}[ext $all vhand min] {*}[ext $all vhand max] $stail {*}[ext $all stail min]]
    puts "   no CM window for +/-$sw V on both paths at [llength $wfail] points: [expr {[llength $wfail] ? $wfail : "none"}]"
    puts "   a window, but the handover outside it at [llength $hfail] points: [expr {[llength $hfail] ? $hfail : "none"}]"
    puts [format "   top input of the direct path (high side at It + i_peak, native at its saturation edge): %.3f V (worst %.3f V, %s) vs %.2f V" $vtopd {*}[ext $all vtopd min] $vin_top]
    puts "   below $vin_top V (the eps sweep's top input; the native then enters triode, a soft edge: the tail still forces its\n    current, eps grows as Vds shrinks) at [llength $tfail] points: [expr {[llength $tfail] ? $tfail : "none"}]"
    check "a CM window for +/-$sw V at every PVT point" [expr {[llength $wfail] == 0}] "[llength $wfail] of 45 without"
    puts "\n== 3. Shifted path's Gm at CM 0.2 V"
    puts [format "   vb held at %.3f V; Ir = %.2f uA, follower %.2f uA; r_load = (MK%s || MQS%s) = %.1f Mohm vs RS %.0f kohm" \
        $vb02 [expr {$Ir02*1e6}] [expr {$If02*1e6}] [expr {[dict exists $fetd MKC1] ? "+MKC" : ""}] [expr {[dict exists $fetd MQC1] ? "+MQC" : ""}] [expr {$rl/1e6}] [expr {$RS/1e3}]]
    puts [format "   k = r_load/(RS + r_load + 1/gmF) = %.4f, follower gain %.4f: Gm(CM 0.2)/Gm(CM 0.9) = %.3f (worst %.3f, %s)" $k $af $ratio {*}[ext $all ratio min]]
    check "shifted path's Gm within 4 % of the direct path's" [expr {[lindex [ext $all ratio min] 0] >= 0.96}] [format "%.3f worst" [lindex [ext $all ratio min] 0]]
    if {$vt eq ""} return
    puts "\n== 4. Tuning law (steering MC/MD, W/L [wl MC1] each, I0 = [format %.2f [expr {$I0*1e6}]] uA, vtr = [format %.3f $vtr] V)"
    set K [beta MC1]; set nu [nut [lindex [dv MC1] 0]]
    puts "   D = vtr - vt    w(SL)  w'(SL)  w(WI)  w'(model: EKV, Vsd asymmetry, MP conductance)"
    foreach D {-0.15 -0.1 -0.05 0 0.05 0.1 0.15} {
        set dl [expr {sqrt($K/2)*$D}]; set ok [expr {$dl*$dl < $I0}]
        set wsl [expr {$ok ? 0.5 + $dl*sqrt(2*$I0 - $dl*$dl)/(2*$I0) : ($D > 0)}]
        set wpsl [expr {$ok ? 0.5 + $dl/(2*sqrt(2*$I0 - $dl*$dl)) : ($D > 0)}]
        puts [format "   %+6.2f V        %5.3f  %5.3f   %5.3f  %5.3f" $D $wsl $wpsl [expr {1/(1 + exp(-$D/$nu))}] [wss $c [expr {$vtr - $D}]]]
    }
    set a [expr {2*$ws - 1}]; set Dsl [expr {$a*sqrt(2*$I0/(1 + $a*$a))/sqrt($K/2)}]; set Dwi [expr {$nu*log($ws/(1 - $ws))}]
    puts [format "   w' needed = %.3f: D = %+.3f V (SL), %+.3f V (WI, n = %.2f), %+.3f V (model) -> vt = %.3f V; DC split w = %.3f" \
        $ws $Dsl $Dwi [f n_[lindex [dv MC1] 0]] [expr {$vtr - $vt}] $vt $w]
    puts [format "   fold: d = %.3f V, MP %.2f uA at Vsd %.3f V (Vdsat %.3f V: margin %+.3f V), I0 = %.2f uA (MC %.2f, MD %.2f); x = i_peak/I0 = %.2f" \
        $d [expr {$Ip*1e6}] $vsdP [dict get $c vovP] $mpsat [expr {$I0*1e6}] [expr {$Ic*1e6}] [expr {$Idp*1e6}] $x]
    puts [format "   linearity at vt: split alone %.2f %% at i_peak, pair + split %.2f %% at vd %.2f V" [expr {$eps_split*100}] [expr {$eps_tot*100}] [expr {2*$sw}]]
    puts [format "   over PVT: vt %.3f (%s) .. %.3f (%s) V; w' for 0.8..1.2 x: %.3f .. %.3f; eps pair + split worst %.2f %% (%s); MC saturation margin at 1.2 x worst %+.3f V (%s)" \
        {*}[ext $all vt min] {*}[ext $all vt max] [lindex [ext $all n08 min] 0] [lindex [ext $all n12 max] 0] \
        [expr {[lindex [ext $all eps_tot max] 0]*100}] [lindex [ext $all eps_tot max] 1] {*}[ext $all mcsat min]]
    check "0.8..1.2 x Gm reachable (w' in 0.1..0.9) at every point" [expr {[llength $rfail] == 0}] "[llength $rfail] fail[expr {[llength $rfail] ? ": $rfail" : ""}]"
    check "fold sources MP saturated at typical" [expr {$mpsat >= 0}] [format "Vsd - Vdsat = %+.3f V" $mpsat]
    check "eps (pair + split, vd 0.7 V) <= 4 % at every point" [expr {[lindex [ext $all eps_tot max] 0] <= 0.04}] [format "worst %.2f %%" [expr {[lindex [ext $all eps_tot max] 0]*100}]]
}

proc r2r_hand::ac_report {tt all} {
    variable o
    dict with tt {}
    set w [expr {2*acos(-1)*2.4e6}]; set C [cdg]; set gm0 $o(-gm)
    puts "\n== 5. Output resistance and swing (ME, MC and the mirror at Ic = [format %.2f [expr {$Ic*1e6}]] uA; vcp [format %.3f $vcp], vcn [format %.3f $vcn], e [format %.3f $e] V)"
    # each device's gds at its |VDS| here (sqlaw's lamlo_*, r2r_hand::gdsi), beside sqlaw's lambda
    # at 0.9 V and, when this run holds the bench's results, the schematic's operating point
    set op [simop]
    set etaE [eta [lindex [dv ME2] 0] [lindex [dv ME2] 2]]; set etaM [eta [lindex [dv MM2C] 0] [lindex [dv MM2C] 2]]
    puts [format "   gds at each device's |VDS| (out at VDD/2): %s" [expr {$op eq "" ? "no schematic op (run r2r/bench.tcl in this run root, then this again)" :
        [format "beside the schematic's op at typical, vt = %.3f V (r2r/bench.tcl's; the hand's %.3f V)" [dict get $op vt] $vt]}]]
    puts [format "   %-5s %-20s %6s %7s %7s %7s %7s %7s | %6s %7s %7s" dev "model W/L" |VDS| ID/sq gds/ID gds "gds@0.9" ID |VDS| gds ID]
    puts [format "   %-5s %-20s %6s %7s %7s %7s %7s %7s | %6s %7s %7s" "" "" V uA 1/V uS uS uA "op V" uS uA]
    foreach {n vds gds I lam} [list MP2 $vsdP $gdsP $Ip $gdsPm MC2 $vdsC $gdsC $Ic [expr {[lamd MC2]*$Ic}] ME2 $vdsE $gdsE $Ic [expr {[lamd ME2]*$Ic}] \
        MM2C $vdsMC $gdsMC $Ic [expr {[lamd MM2C]*$Ic}] MM2 $vdsM2 $gdsM2 $Ic [expr {[lamd MM2]*$Ic}]] {
        lassign [dv $n] m W L
        set sim [expr {$op eq "" ? [format "%6s %7s %7s" - - -] : [format "%6.3f %7.3f %7.2f" [dict get $op $n vds] [expr {[dict get $op $n gds]*1e6}] [expr {[dict get $op $n id]*1e6}]]}]
        puts [format "   %-5s %-20s %6.3f %7.3f %7.3f %7.3f %7.3f %7.2f | %s" $n "$m $W/$L" $vds [expr {($n eq "MP2" ? [dict get $c Ip0] : $I)*$L/$W*1e6}] \
            [expr {$gds/$I}] [expr {$gds*1e6}] [expr {$lam*1e6}] [expr {$I*1e6}] $sim]
    }
    puts "   (ID/sq: the density gds/ID is read at, MP2's that of its diode MP0 (a copy, in triode here); gds@0.9: sqlaw's lambda at 0.9 V x ID,\n    MP2's the slope of the fold's square-law triode model, which the figures before used)"
    set gl {}
    foreach {n g e} [list MC2 $gmC [dict get $c etac] MD2 $gmD [dict get $c etac] ME2 $gmE $etaE MM2C $gmMC $etaM] {
        lappend gl [format "%s %.1f (x(1+eta) %.1f)%s" $n [expr {$g*1e6}] [expr {$g*(1 + $e)*1e6}] \
            [expr {$op eq "" ? "" : [format " sim %.1f (+gmbs %.1f)" [expr {[dict get $op $n gm]*1e6}] [expr {([dict get $op $n gm] + [dict get $op $n gmbs])*1e6}]]}]]
    }
    puts "   gm, uS: [join $gl {; }]"
    puts [format "   up: MC (source at d, 1/(gmD (1+eta) + gdsP) = %.1f kohm) under ME: %.1f Mohm; down: MM2C over MM2 (%s, g2 = %.3f V): %.1f Mohm; Rout %.1f Mohm" \
        [expr {1e-3/($gmD*(1 + [dict get $c etac]) + $gdsP)}] [expr {$Rup/1e6}] [expr {$m2sat ? "saturated" : "triode"}] $g2 [expr {$Rdn/1e6}] [expr {$Rout/1e6}]]
    if {$op ne ""} {
        set q {}; foreach n {MC2 MD2 ME2 MM2C} { lappend q [dict get $op $n gm] [expr {[dict get $op $n gmbs]/[dict get $op $n gm]}] }
        lassign [rout [lrange $q 0 5] [lrange $q 6 7] [dict get $op MP2 gds] [dict get $op MC2 gds] [dict get $op ME2 gds] \
            [dict get $op MM2C gds] [dict get $op MM2 gds]] sup sdn sro
        puts [format "   the same equations on the schematic op's gm, gmbs, gds: up %.1f, down %.1f, Rout %.1f Mohm, Gm*Rout %.0f" [expr {$sup/1e6}] [expr {$sdn/1e6}] [expr {$sro/1e6}] [expr {$o(-gm)*$sro}]]
    }
    set gmr_min [expr {[catch {ngspice::hand filter sens.min_gmrout} v] ? "" : $v}]
    puts [format "   Gm*Rout = %.0f (worst %.0f, %s) vs the filter's %s; with sqlaw's lambda at 0.9 V instead %.0f" $gm_rout {*}[ext $all gm_rout min] \
        [expr {$gmr_min eq "" ? "(no filter/hand figure)" : [format %.0f $gmr_min]}] $gm_rout09]
    set sb [simres]
    if {$sb ne ""} {
        set l {}
        foreach p [corners::set_of ci] {
            if {[dict exists $sb $p gm_rout] && [dict exists $all $p gm_rout]} {
                lappend l [format "%s %.0f (hand %.0f, %.2f x)" $p [dict get $sb $p gm_rout] [dict get $all $p gm_rout] [expr {[dict get $all $p gm_rout]/[dict get $sb $p gm_rout]}]]
            }
        }
        if {[llength $l]} { puts "   simulated Gm*Rout (r2r/bench.tcl in this run): [join $l {; }]" }
    }
    if {$gmr_min ne ""} { check "Gm*Rout >= filter's minimum at every point" [expr {[lindex [ext $all gm_rout min] 0] >= $gmr_min}] [format "%.0f worst" [lindex [ext $all gm_rout min] 0]] }
    puts [format "   swing: top vcp + |Vt(ME)| = %.3f V (limit VDD - Vdsat(MP, MC, ME) = %.3f V), bottom vcn - Vt(MM2C) = %.3f V (limit %.3f V)" $out_hi $out_hi_lim $out_lo $out_lo_lim]
    puts [format "   over PVT: top %.3f V (%s), bottom %.3f V (%s); the ladder swings 0.35..1.45 V" {*}[ext $all out_hi min] {*}[ext $all out_lo max]]
    check "output swing covers the ladder's 0.35..1.45 V" [expr {[lindex [ext $all out_hi min] 0] >= 1.45 && [lindex [ext $all out_lo max] 0] <= 0.35}] \
        [format "%.2f..%.2f V worst" [lindex [ext $all out_lo max] 0] [lindex [ext $all out_hi min] 0]]
    # 6. excess phase: pair with CDG (half circuit: R/2 and 2 CDG to ground), nodes d, e, f1
    set cgn [expr {2.0/3*[cgate MA1]}]; set G [expr {2/$R}]; set Cp [expr {2*$C}]
    set ps [expr {[arg [expr {$gmn*$G}] [expr {$gmn*$w*($Cp - $eta*$cgn)}]] - [arg [expr {$gmn*(1 + $eta) + $G}] [expr {$w*($cgn + $Cp)}]]}]
    set sig [expr {$gmC + $gmD + $gdsP}]
    set cd [expr {2.0/3*([cgate MC1] + [cgate MD1]) + [lindex [meyer [cgate MP1] [dict get $c vovP] $vsdP] 1]}]
    set ce [expr {2.0/3*[cgate ME1]}]
    set vovm [expr {sqrt(2*$Ic/[beta MM1])}]
    set cf [expr {2*[::tcl::mathop::+ {*}[meyer [cgate MM1] $vovm $g2]]}]
    set etaE [eta [lindex [dv ME1] 0] [lindex [dv ME1] 2]]
    set pd [expr {-atan($w*$cd/$sig)*180/acos(-1)}]; set pe [expr {-atan($w*$ce/($gmE*(1 + $etaE)))*180/acos(-1)}]
    set h [expr {1 + $w*$w*$cf*$cf/($gmM1*$gmM1)}]
    set pf [arg [expr {1 + 1/$h}] [expr {-$w*$cf/$gmM1/$h}]]
    set lag [expr {-($ps + $pd + $pe + $pf)}]
    # shifted path (CM 0.2): the vb node, RS || r_load with MB's bootstrapped Cgs
    set asf [expr {$gmn/($gmn*(1 + $eta) + $G)}]; set rp [expr {$RS*$rl/($RS + $rl)}]
    set cvb [expr {[cgate MB1]*2.0/3*(1 - $asf)}]; set pvb [expr {atan($w*$rp*$cvb)*180/acos(-1)}]
    set tau [fig filter sens.max_tau_s]; set fc [fig filter resp.f3db_Hz]
    set lim [expr {$tau ne "" && $fc ne "" ? 360*$fc*$tau : ""}]
    puts "\n== 6. Excess phase at 2.4 MHz (lag > 0; Cox nvt [format %.2f [expr {[cox nfet_03v3_nvt]*1e15}]], lvt pfet [format %.2f [expr {[cox pfet_01v8_lvt]*1e15}]], nfet [format %.2f [expr {[cox nfet_01v8]*1e15}]], pfet [format %.2f [expr {[cox pfet_01v8]*1e15}]] fF/um2 from the kit's toxe; CDG [format %.1f [expr {$C*1e15}]] fF)"
    puts [format "   pair: lead zero 1/(2 pi R CDG) = %.2f MHz, Cgs(native) %.1f fF: phase %+.3f deg" [expr {1/(2*acos(-1)*$R*$C)/1e6}] [expr {$cgn*1e15}] $ps]
    puts [format "   node d: %.0f fF (MC, MD Cgs; MP Cgd %s) on 1/(gmC + gmD + gdsP) = %.1f kohm: pole %.0f MHz, %+.3f deg" [expr {$cd*1e15}] \
        [expr {$vsdP >= [dict get $c vovP] ? "0, saturated" : "in triode"}] [expr {1e-3/$sig}] [expr {$sig/$cd/(2*acos(-1))/1e6}] $pd]
    puts [format "   node e: %.0f fF on 1/gmE(1+eta): pole %.0f MHz, %+.3f deg; node f1 (side 1 only): %.0f fF on 1/gm(MM1) = %.1f kohm: pole %.0f MHz, %+.3f deg" \
        [expr {$ce*1e15}] [expr {$gmE*(1+$etaE)/$ce/(2*acos(-1))/1e6}] $pe [expr {$cf*1e15}] [expr {1e-3/$gmM1}] [expr {$gmM1/$cf/(2*acos(-1))/1e6}] $pf]
    puts [format "   net excess phase (direct path, CM 0.9) %+.3f deg vs the filter's %s deg per OTA; shifted path (CM 0.2) adds vb: RS || r_load = %.0f kohm x %.1f fF (MB Cgs x (1 - %.2f)): %+.2f deg -> %+.2f deg" \
        $lag [expr {$lim eq "" ? "(no filter figure)" : [format +/-%.2f $lim]}] [expr {$rp/1e3}] [expr {$cvb*1e15}] $asf $pvb [expr {$lag + $pvb}]]
    if {$lim ne ""} {
        check "excess phase at 2.4 MHz within the filter's tolerance, direct path" [expr {abs($lag) <= $lim}] [format "%+.3f deg" $lag]
        check "excess phase at 2.4 MHz within the filter's tolerance, shifted path" [expr {abs($lag + $pvb) <= $lim}] [format "%+.2f deg" [expr {$lag + $pvb}]]
    }
    # 7. white noise, input referred (gamma = 2/3 as filter/noise.tcl)
    set kT4 [expr {4*1.380649e-23*$T}]; set g [expr {2.0/3}]
    set gmT [gm MT1 $It]; set gmP [gm MP1 $Ip]; set gmK [gm MK1 [cur MK1]]; set gmQ [gm MQS1 $Ir02]
    set parts [list "R (1+eta)^2" [expr {$kT4*$R*(1 + $eta)**2}] "native pair" [expr {2*$kT4*$g/$gmn}] \
        "tails MT" [expr {2*$kT4*$g*$gmT*($R*(1 + $eta)/2)**2}] "fold MP" [expr {2*$kT4*$g*$gmP*($gmC/$sig)**2/$gm0**2}] \
        "steering MC/MD" [expr {2*$kT4*$g*($gmC*(($gmD + $gdsP)/$sig)**2 + $gmD*($gmC/$sig)**2)/$gm0**2}] \
        "mirror MM1/MM2" [expr {2*$kT4*$g*$gmM1/$gm0**2}]]
    set s09 [::tcl::mathop::+ {*}[dict values $parts]]; set ak [expr {$af*$k}]
    set p02 [list "RS" [expr {2*$kT4*$RS/$af**2}] "vb sink/source MK, MQS" [expr {2*$kT4*$g*($gmK + $gmQ)*($rp/$ak)**2}] \
        "followers MF" [expr {2*$kT4*$g/$gmf}]]
    set s02 [expr {$s09/$ak**2 + [::tcl::mathop::+ {*}[dict values $p02]]}]
    puts "\n== 7. Input-referred white noise (T = [format %.0f $T] K, gamma 2/3)"
    foreach {n v} $parts { puts [format "   %-24s %6.1f nV/rtHz  %5.1f %%" $n [expr {sqrt($v)*1e9}] [expr {100*$v/$s09}]] }
    puts [format "   total at CM 0.9 (direct path) %.1f nV/rtHz" [expr {sqrt($s09)*1e9}]]
    foreach {n v} $p02 { puts [format "   CM 0.2 adds %-20s %6.1f nV/rtHz" $n [expr {sqrt($v)*1e9}]] }
    puts [format "   total at CM 0.2 (shifted path) %.1f nV/rtHz" [expr {sqrt($s02)*1e9}]]
    set nef [fig filter nef noise]; set dr [fig filter dr_db noise]
    if {$nef ne ""} {
        set vth [expr {sqrt($kT4*$g*$nef/$gm0)}]
        puts [format "   thesis OTA in filter/noise.tcl: %.1f nV/rtHz (NEF %.1f), DR %.1f dB -> this OTA %.1f dB (CM 0.9), %.1f dB (CM 0.2), white noise scaling" \
            [expr {$vth*1e9}] $nef $dr [expr {$dr - 10*log10($s09/$vth**2)}] [expr {$dr - 10*log10($s02/$vth**2)}]]
    }
    # 8. power: the OTAs at each point's supply plus the loop's share at that point (tuning/hand.tcl's
    #    integrating amplifier, a fixed bias current: x VDD; its clock drivers, C VDD^2 f: x VDD^2)
    set nota [fig filter gmc.n_ota]; if {$nota eq ""} { set nota 7 }
    set pop [fig tuning p_op]; set pclk [fig tuning p_clk]; set vtun [fig tuning vdd]
    set loopok [expr {$pop ne "" && $pclk ne "" && $vtun ne ""}]
    if {$loopok} {
        set ploop [expr {$pop/2 + $pclk}]; set why "tuning/hand.tcl at [format %.2f $vtun] V: one of its two integrating amplifiers (one control, vt) + its clock"
    } else { set ploop 0.2e-3; set why "estimate: the tuning share of the 1.0 mW budget in ota/spec.tcl's iq row (no tuning/hand.res: no power figure written)" }
    set vdd 1.8; set n [expr {int($nota) + 1}]
    set ptot [expr {$n*$iq09*$vdd + $ploop}]; set ptot02 [expr {$n*$iq02*$vdd + $ploop}]
    # every PVT point: n Iq(point) VDD(point) + the loop's share at VDD(point)
    set pts {}; set pmax 0; set pmaxp -
    dict for {p r} $all {
        if {![dict exists $r iq09] || !$loopok} continue
        set v [lindex [corners::parse $p] 2]
        set pl [expr {$pop/2*$v/$vtun + $pclk*($v/$vtun)**2}]
        set pw [expr {$n*[dict get $r iq09]*$v + $pl}]
        dict set pts $p [dict create p_loop $pl power $pw iq [dict get $r iq09]]
        if {$pw > $pmax} { set pmax $pw; set pmaxp $p }
    }
    lassign [ext $all iq09 max] iqm iqmp
    puts "\n== 8. Power"
    puts [format "   Iq per OTA (fold 2 x %.1f uA, followers, bias branches, ib): %.1f uA at CM 0.9, %.1f uA at CM 0.2 (2 Ir = %.1f uA); worst %.1f uA (%s)" \
        [expr {$Ip*1e6}] [expr {$iq09*1e6}] [expr {$iq02*1e6}] [expr {2*$Ir02*1e6}] [expr {$iqm*1e6}] $iqmp]
    puts [format "   %d filter OTAs + 1 replica = %.3f mW; loops %.3f mW (%s)" [expr {$n - 1}] [expr {$n*$iq09*$vdd*1e3}] [expr {$ploop*1e3}] $why]
    if {[dict size $pts]} {
        set w [dict get $pts $pmaxp]
        puts [format "   total %.3f mW at typical, CM 0.9 (%.3f mW with every OTA at CM 0.2); worst over the %d PVT points %.3f mW (%s: %d x %.1f uA x %.2f V + loops %.3f mW); budget 1.0 mW (thesis 0.75 mW)" \
            [expr {$ptot*1e3}] [expr {$ptot02*1e3}] [dict size $pts] [expr {$pmax*1e3}] $pmaxp $n [expr {[dict get $w iq]*1e6}] \
            [lindex [corners::parse $pmaxp] 2] [expr {[dict get $w p_loop]*1e3}]]
    } else { puts "   no power over PVT: no loop figures (run tuning/hand.tcl first)" }
    check "filter + tuning power <= 1.0 mW at every point (CM 0.9)" [expr {[dict size $pts] > 0 && $pmax <= 1e-3}] [format "%.3f mW worst" [expr {$pmax*1e3}]]
    # per point (r2r/bench.tcl's finish adds the loop share to the simulated OTAs): <run>/r2r/hand/loop.res,
    # figures p_loop, power (W) and iq (A, CM 0.9)
    set lf [file join $env::run r2r hand loop.res]; file mkdir [file dirname $lf]; file delete $lf
    if {[dict size $pts]} { stamp::write [stamp::of $lf] full; ngspice::save $pts $lf }
    # 9. topology
    set g5 [gm MA1 [expr {$It/2}]]; set gp5 [expr {2/((1 + $eta)*$R + 2/$g5)}]; set bump [expr {2*$gp5/$gmp}]
    puts "\n== 9. Topology"
    puts "   kept: a degenerated native pair (Gm_pair = 2/((1+eta) R + 2/gm) ~ 1/R), twinned with a level-shifted native pair on the"
    puts "   same sources, tails and R: the handover moves the tails from one gate to the other, so Gm stays that of the one"
    puts "   degenerated pair whichever gate carries them; the CM loop senses the source midpoint m (free of the differential"
    puts "   signal), holds it at vref (the tails out of triode) and drops the shift when the direct gates take over."
    puts [format "   Gm_pair(It/2)/Gm_pair(It) = %.3f: the degeneration makes Gm nearly tail independent (the native's own gm: %.3f)" [expr {$gp5/$gmp}] [expr {$g5/$gmn}]]
    puts [format "   rejected: tail-current handover of two degenerated pairs: in the overlap both carry It/2 and Gm = 2 x %.2f uS = %.2f x" [expr {$gp5*1e6}] $bump]
    puts "     the single pair's (a degenerated pair's Gm does not scale with its tail); weak-inversion pairs: linear +/-8.5 mV,"
    puts "     -8 dB THD at 1.4 Vpp (issue); 25x input attenuation: 1.4-3 mW and 25x the noise and offset (issue)."
    list phase_24 $lag phase_24_shift [expr {$lag + $pvb}] noise_in [expr {sqrt($s09)}] noise_in_cm02 [expr {sqrt($s02)}] \
        power_total [expr {$ptot}] power_total_mW [expr {$ptot*1e3}] power_cm02_mW [expr {$ptot02*1e3}] p_loop_mW [expr {$ploop*1e3}] \
        n_ota_power $n handover_bump $bump cdg $C {*}[expr {[dict size $pts] ? [list power_worst $pmax power_max_mW [expr {$pmax*1e3}]] : {}}]
}
