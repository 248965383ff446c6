# Core (filter + tuning loops in one cell): core/core.sch netlists in both modes (simulation
# as a .subckt, and LVS) with the pins in out clk vref vbn vbp ibias vcn vcp vdd vss, its
# flattened devices are exactly the filter's plus the tuning block's netlists of the same
# mode (per model and in total), the simulation netlist's are the LVS netlist's less the
# tied-off devices found in it (lib/xschem.tcl leaves them out of simulation netlists: the
# OTAs' MDUM* dummies), only kit devices and no ideal element inside. Then the core benches of
# the run at the CI points (stage sch_core of tests/benches.tcl: core/bench.tcl -short 1,
# tune/power from the settling transients at 6, 10 and 15 MHz, thd/cm/noise/spur at the settled
# 10 MHz values): every figure the spec tables read is reported at every CI point (values may
# fail the spec: the unmet gate judges them), and the cutoff is proportional to the clock: the
# loops force Gm = fclk*C, so fc(6 MHz)/fc(15 MHz) must be 6/15 within 20 % (the relative
# tolerance of this check's first form, f3db(5 MHz)/f3db(10 MHz) within 0.5 +/- 0.1), case id
# fc_proportional.<point>; where it fails it is on the unmet list (case core_test ...), never
# widened. (d) the proportionality check itself at its limits, each side, and on a missing figure.
# Planted fault (a): the THD computation (core_bench::fftctl) on a synthetic B-source waveform
#      sin + 0.01 sin(3x) gives -40 dB within 0.5 dB on a coherent record; the same
#      analysis on a record that is not coherent (the input at 113 kHz, 2.26 cycles) is
#      flagged (coherent 0) and its figures move (THD off by > 3 dB or leakage > -20 dB).
# (c) core_bench::settled at its 2 mV limit and core_bench::railed at its 20 mV limit, each
#      side, and core_bench::range on planted per-fclk figures (an unsettled or railed end fclk
#      moves the range's end one fclk in); the run's fc_min/fc_max are then checked to be
#      cutoffs at fclks whose loops settled and are not railed.
# Planted fault (b): a settling child process that dies (core/bench.tcl runs one per fclk; an
#      invalid -settle kills each at its first transient) makes the bench exit non-zero and
#      name the fclk, so a stage cannot pass with a whole fclk missing (before: exit 0, the
#      rows MISSING only in the gate; CI saw it when the children raced on one netlist file).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need_filter_hand
source [file join $root lib xschem.tcl]
source [file join $root core bench.tcl]

set out [test::dir core]
set view sch

# ---------------------------------------------------------------- netlists
set allowed {nfet_01v8 pfet_01v8 cap_mim_m3_1 res_high_po res_high_po_0p35 nfet_01v8_lvt pfet_01v8_lvt}
# per model count (MIM unit cells and multipliers included) and instance count
proc tally {devs} {
    set t [dict create]; set n 0
    foreach d $devs { dict incr t [dict get $d model] [dict get $d m]; incr n }
    return [list $t $n]
}
# the parts' netlists of each mode: mode -> {per-model tally, instance count}
set ref [dict create]
foreach {mode lvs} {sub sub lvs 1} {
    set want [dict create]; set nwant 0
    foreach {s} {filter tuning} {
        set ok [expr {![catch {xschem::netlist [file join $root $s $s.sch] [file join $out parts_$mode] $lvs} net]}]
        test::ok "$s.sch netlists ($mode)" $ok $net
        if {!$ok} continue
        lassign [tally [xschem::devices $net $s]] t n
        dict for {k v} $t { dict incr want $k $v }; incr nwant $n
    }
    dict set ref $mode [list $want $nwant]
}
set subnet ""
set tied {}
foreach {mode lvs} {lvs 1 sub sub} {
    lassign [dict get $ref $mode] want nwant
    set ok [expr {![catch {xschem::netlist [file join $root core core.sch] [file join $out $mode] $lvs} net]}]
    test::ok "core.sch netlists ($mode)" $ok $net
    if {!$ok} continue
    if {$mode eq "sub"} { set subnet $net }
    set fh [open $net]; set txt [read $fh]; close $fh
    test::ok "$mode: .subckt core in out clk vref vbn vbp ibias vcn vcp vdd vss" \
        [regexp -line {^\.subckt core in out clk vref vbn vbp ibias vcn vcp vdd vss$} $txt]
    set bad [xschem::ideal $net]
    test::ok "$mode: no ideal element (V I E G F H B C R) inside the core" [expr {![llength $bad]}] [lrange $bad 0 3]
    if {[catch {xschem::devices $net [expr {$mode eq "sub" ? "core" : ""}]} devs]} { test::ok "$mode: devices flatten" 0 $devs; continue }
    lassign [tally $devs] got n
    set foreign [lmap m [dict keys $got] {expr {$m in $allowed ? [continue] : $m}}]
    test::ok "$mode: only kit devices ([join [lsort [dict keys $got]] ,])" [expr {![llength $foreign]}] $foreign
    test::ok "$mode: $n device instances = filter + tuning ($nwant)" [expr {$n == $nwant}]
    test::ok "$mode: per model = filter + tuning [lsort -stride 2 $got]" \
        [expr {[lsort -stride 2 $got] eq [lsort -stride 2 $want]}] "want [lsort -stride 2 $want]"
    set paths [lsort [lmap d $devs {dict get $d path}]]
    if {$mode eq "lvs"} {
        set tied [lsort [lmap d [xschem::tiedoff $devs] {dict get $d path}]]
        set dum [lmap p $paths {expr {[string match xmdum* [lindex [split $p .] end]] ? $p : [continue]}}]
        test::ok "lvs: the [llength $tied] tied-off MOSFETs are the OTAs' [llength $dum] MDUM* dummies" \
            [expr {[llength $tied] > 0 && $tied eq $dum}]
        set lvspaths $paths
    } elseif {[info exists lvspaths]} {
        set keep [lmap p $lvspaths {expr {$p in $tied ? [continue] : $p}}]
        test::ok "sub: $n device instances = lvs [llength $lvspaths] - [llength $tied] tied-off, the same paths" \
            [expr {$n == [llength $lvspaths] - [llength $tied] && $paths eq $keep}]
    }
}

# ---------------------------------------------------------------- fault (a): THD on a known waveform
set s [core_bench::sampling 1e5 2 2048 10e-6]
dict with s {}
set circ "B1 a 0 V = 0.9 + sin(2*pi*1e5*time) + 0.01*sin(3*2*pi*1e5*time)\nR1 a 0 1k\n"
append circ "B2 b 0 V = 0.9 + sin(2*pi*1.13e5*time) + 0.01*sin(3*2*pi*1.13e5*time)\nR2 b 0 1k\n"
set ctl "tran $dt $tstop $tstart $dt\nlinearize v(a) v(b)\nset linplot = \$curplot\n"
append ctl [core_bench::fftctl v(a) 1e5 $trec 2048 c_]
# the non-coherent record: back to the linearized plot for v(b)
append ctl "setplot \$linplot\n"
append ctl [core_bench::fftctl v(b) 1.13e5 $trec 2048 n_]
set r [dict get [ngspice::run -block tests -view core -name thd_synth -circuit $circ -control $ctl] $corners::typical]
proc fig {r k} { expr {[dict exists $r $k] ? [dict get $r $k] : "nan"} }
puts [format "   synthetic: coherent thd %s dB (hd3 %s, leak %s dB, npts %s); non-coherent thd %s dB, leak %s dB, coherent %s" \
    [fig $r c_thd] [fig $r c_hd3] [fig $r c_leak_db] [fig $r c_npts] [fig $r n_thd] [fig $r n_leak_db] [fig $r n_coherent]]
test::ok "fault (a): coherent record, sin + 0.01 sin(3x): THD -40 dB within 0.5 dB ([fig $r c_thd])" \
    [expr {[fig $r c_thd] ne "nan" && abs([fig $r c_thd] + 40) < 0.5 && [fig $r c_coherent] == 1 && [fig $r c_npts] == 2048}]
test::ok "fault (a): coherent record has no leakage (leak [fig $r c_leak_db] dB < -80)" \
    [expr {[fig $r c_leak_db] ne "nan" && [fig $r c_leak_db] < -80}]
test::ok "fault (a): non-coherent record (2.26 cycles) flagged and its figures move" \
    [expr {[fig $r n_coherent] == 0 && [fig $r n_thd] ne "nan" && (abs([fig $r n_thd] + 40) > 3 || [fig $r n_leak_db] > -20)}]

# ---------------------------------------------------------------- fault (b): a settle child dies
if {$subnet ne ""} {
    # in a run root of its own (the bench writes its results there), with the tuning hand figures it reads
    set froot [file join $out fault_b]
    file mkdir [file join $froot tuning]
    file copy [file join $env::run tuning hand] [file join $froot tuning hand]
    set keep $::env(HL_RUN); set ::env(HL_RUN) $froot
    lassign [test::run [file join $root core bench.tcl] -set typ -only tune -fclks {6 10} -settle bogus -netlist $subnet] code txt
    set ::env(HL_RUN) $keep
    test::ok "fault (b): a dead settling process fails the bench (exit $code) and names its fclk" \
        [expr {$code != 0 && [regexp {settle fclk 6 MHz: child process exited abnormally} $txt] \
            && [regexp {settle fclk 10 MHz: child process exited abnormally} $txt]}] [string range $txt end-400 end]
}

# ---------------------------------------------------------------- (c) settled, and the tuning range
foreach {dn dp want} {1.999e-3 0 1 2.001e-3 0 0 0 -1.999e-3 1 0 -2.001e-3 0} {
    test::ok "(c) settled: drift vcn $dn, vcp $dp V -> $want (limit 2 mV, each side)" [expr {[core_bench::settled $dn $dp] == $want}]
}
# railed: 20 mV from either rail, just inside and just past, each control (VDD 1.8 V)
foreach {vn vp want} {0.0201 0.9 0 0.0199 0.9 1 0.9 1.7799 0 0.9 1.7801 1 0.9 0.0199 1 1.7801 0.9 1} {
    test::ok "(c) railed: vcn $vn, vcp $vp V -> $want (20 mV from a rail, each side)" [expr {[core_bench::railed $vn $vp 1.8] == $want}]
}
set figs {fc_6 1.2e6 settled_6 1 vcn_6 1.40 vcp_6 0.42 fc_10 2.0e6 settled_10 1 vcn_10 1.49 vcp_10 0.32
    fc_15 2.6e6 settled_15 1 vcn_15 1.57 vcp_15 0.18}
foreach {plant lo hi} {{} 6 15 {settled_6 0} 10 15 {settled_15 0} 6 10 {settled_6 0 settled_15 0} 10 10
        {vcp_15 0.015} 6 10 {vcn_6 0.015} 10 15} {
    set r [core_bench::range [dict merge $figs $plant] {15 6 10} 1.8]
    test::ok "(c) range with [expr {$plant eq {} ? "every fclk settled" : $plant}]: fc_min at $lo MHz, fc_max at $hi MHz" \
        [expr {[dict get $r fcmin_fclk] == $lo && [dict get $r fcmax_fclk] == $hi \
            && [dict get $r fc_min] == [dict get $figs fc_$lo] && [dict get $r fc_max] == [dict get $figs fc_$hi]}] $r
}
set r [core_bench::range [dict merge $figs {settled_6 0 settled_10 0 settled_15 0}] {6 10 15} 1.8]
test::ok "(c) range with no fclk settled: no fc_min, no fc_max (MISSING in the gate)" \
    [expr {![dict exists $r fc_min] && ![dict exists $r fc_max]}] $r

# ---------------------------------------------------------------- (d) the proportionality check
# fc at fclk KA against fc at fclk KB: |fa/fb - KA/KB| <= TOL * KA/KB (products, no division);
# a figure that is not a finite positive number fails
proc proportional {fa fb ka kb {tol 0.2}} {
    foreach x [list $fa $fb] { if {![string is double -strict $x] || $x != $x || $x <= 0 || $x > 1e300} { return 0 } }
    expr {abs($fa * $kb - $fb * $ka) <= $tol * $fb * $ka}
}
foreach {fa want why} {2.4 1 "at +20 %" 2.401 0 "just past +20 %" 1.6 1 "at -20 %" 1.599 0 "just past -20 %" 2.0 1 "exact"
        nan 0 "nan" inf 0 "inf" - 0 "no figure"} {
    test::ok "(d) proportional: fc(6)/fc(15) = $fa/5.0 MHz against 6/15 +/- 20 % ($why) -> $want" [expr {[proportional $fa 5.0 6 15] == $want}]
}
test::ok "(d) proportional: fc(15) inf fails" [expr {![proportional 2.0 inf 6 15]}]

# ---------------------------------------------------------------- the benches of the run
test::need sch_core
proc resfile {args} { set f [file join $::env::run {*}$args]; expr {[file exists $f] ? [ngspice::load $f] : {}} }
set checks [list \
    [list filter $view tune.res] {fc_6 fc_10 fc_15 fc_min fc_max fclk_16 fclk_24 vcn_6 vcp_6 vcn_10 vcp_10 settled_10} \
    [list tuning $view power.res] {p_total i_vdd p_refs} \
    [list filter $view thd.res] {thd hd2 hd3 hd4 hd5 out_amp leak_db coherent osc_pp thd_loop spur_dbc} \
    [list tuning $view spur.res] {spur_dbc spur_max_dbc thd_loop} \
    [list filter $view cm.res] {dgain df3db_pct gain_cm200 gain_cm1600 f3db_cm900} \
    [list filter $view noise.res] {noise_vrms dr_db gain_pb f3db hand_dr_db}]
foreach pt [corners::set_of ci] {
    foreach {path figs} $checks {
        set R [resfile {*}$path]
        set miss [lmap k $figs {expr {[dict exists $R $pt $k] ? [continue] : $k}}]
        test::ok "$pt [join $path /]: reports [join $figs {, }]" [expr {![llength $miss]}] "missing $miss"
    }
    set T [resfile filter $view thd.res]
    test::ok "$pt thd: the record was coherent (coherent 1)" [expr {[dict exists $T $pt coherent] && [dict get $T $pt coherent] == 1}]
    # the loops make the cutoff proportional to fclk (Gm = fclk*C): fc(6)/fc(15) within 6/15
    # +/- 20 %. Listed while it fails: with the thesis OTA the tuned cutoff is affine in fclk (the
    # chord Gm over 0..Vb crosses the rectifier dead band; the full run measured 1.28 -> 2.58 MHz
    # for 6 -> 15 MHz at typical, 0.496 against 0.4)
    set T [resfile filter $view tune.res]
    set fc [lmap f {6 10 15} { expr {[dict exists $T $pt fc_$f] ? [dict get $T $pt fc_$f] / 1e6 : "-"} }]
    lassign $fc a b c
    set q -
    if {[string is double -strict $a] && [string is double -strict $c]} { catch { set q [format %.3f [expr {$a / $c}]] } }
    test::ok -id fc_proportional.$pt "$pt the cutoff is proportional to the clock: fclk 6, 10, 15 MHz -> [join $fc {, }] MHz, fc(6)/fc(15) = $q (6/15 +/- 20 %: 0.32..0.48)" \
        [proportional $a $c 6 15]
    # the tuning range the spec rows read comes from fclks whose loops hold
    set vdd [lindex [corners::parse $pt] 2]
    foreach k {min max} {
        set f [expr {[dict exists $T $pt fc${k}_fclk] ? [core_bench::ftag [dict get $T $pt fc${k}_fclk]] : "-"}]
        test::ok "$pt fc_$k is the cutoff at fclk $f MHz, whose loops settled and are not railed" \
            [expr {$f ne "-" && [dict get $T $pt fc_$k] == [dict get $T $pt fc_$f] && [dict get $T $pt settled_$f] == 1
                && ![core_bench::railed [dict get $T $pt vcn_$f] [dict get $T $pt vcp_$f] $vdd]}]
    }
}
test::done
