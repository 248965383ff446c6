# Tuning-loop schematics: every tuning sheet netlists (simulation "sub" and LVS), only kit
# devices and no ideal element inside, the simulation netlist's devices those of the LVS
# netlist less its tied-off ones (the replica OTAs' MDUM* dummies, left out by
# lib/xschem.tcl); a clock-generator transient proves non-overlap
# (ph1 and ph2 never both above vdd/2, dead time >= 1 ns on both edges) and the transmission
# gate's Ron <= 6 kohm over 0.7..1.1 V (typical), with two planted faults in copies of the
# clock generator that must fail that check (the NORs swapped for NANDs; the delay chains
# removed); the loop bench at the typical point reports every figure, settled; and the row
# tuning.settle can fail: tuning/bench.tcl runs a point not settled within its 40 us again to
# tlong (past the row's limit + its 5 us window), shown on two stand-in loops (test fixtures,
# not the design: two RC relaxations to Vcn 1.4 V / Vcp 0.4 V from the bench's rail start, in
# place of tuning.sch, through the real bench and its control text): tau 60 us is still moving
# at 110 us and FAILs the row (not settled), tau 10 us settles at ~59 us in the long run and
# passes. Cost: two ngspice runs of a few nodes side by side, +25 s on this test (kit loading).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need hand
source [file join $root lib xschem.tcl]
source [file join $root lib ngspice.tcl]

set out [test::dir tuning_sch]

# models allowed: the kit's 1.8 V fets, MIM and high-po resistor; the OTA's lvt devices
set allowed {nfet_01v8 pfet_01v8 cap_mim_m3_1 res_high_po res_high_po_0p35 nfet_01v8_lvt pfet_01v8_lvt}
set sheets {clkgen tgate opamp ntune ptune tuning}
foreach s $sheets {
    foreach {mode lvs} {lvs 1 sub sub} {
        set ok [expr {![catch {xschem::netlist [file join $root tuning $s.sch] [file join $out $mode] $lvs} net]}]
        test::ok "$s.sch netlists ($mode)" $ok $net
        if {!$ok} continue
        set bad [xschem::ideal $net]
        test::ok "$s ($mode): no ideal element (V I E G F H B C R)" [expr {![llength $bad]}] [lrange $bad 0 3]
        if {[catch {xschem::devices $net [expr {$mode eq "sub" ? $s : ""}]} devs]} {
            test::ok "$s ($mode): devices flatten" 0 $devs; continue
        }
        set models [lsort -unique [lmap d $devs {dict get $d model}]]
        set foreign [lmap m $models {expr {$m in $allowed ? [continue] : $m}}]
        test::ok "$s ($mode): [llength $devs] kit devices ([join $models ,])" \
            [expr {[llength $devs] > 0 && ![llength $foreign]}] $foreign
        # the simulation netlist: the LVS netlist's devices less the tied-off ones found in it
        # (lib/xschem.tcl leaves them out: the replica OTAs' MDUM* dummies)
        set paths [lsort [lmap d $devs {dict get $d path}]]
        if {$mode eq "lvs"} {
            set tied [lsort [lmap d [xschem::tiedoff $devs] {dict get $d path}]]
            set dum [lmap p $paths {expr {[string match xmdum* [lindex [split $p .] end]] ? $p : [continue]}}]
            test::ok "$s (lvs): [llength $tied] tied-off MOSFETs, the MDUM* dummies ([llength $dum])" [expr {$tied eq $dum}]
            set lvspaths $paths
        } elseif {[info exists lvspaths]} {
            set keep [lmap p $lvspaths {expr {$p in $tied ? [continue] : $p}}]
            test::ok "$s (sub): [llength $paths] devices = lvs [llength $lvspaths] - [llength $tied] tied-off, the same paths" \
                [expr {$paths eq $keep}]
        }
    }
    unset -nocomplain lvspaths
}
# the top level: pins in the documented order
set fh [open [file join $out lvs tuning.spice]]; set txt [read $fh]; close $fh
test::ok "lvs: .subckt tuning clk vref vbn vbp ibias vcn vcp vdd vss" \
    [regexp -line {^\.subckt tuning clk vref vbn vbp ibias vcn vcp vdd vss$} $txt]

# ---------------------------------------------------------------- clock generator
set fh [open [file join $out sub clkgen.spice]]; set cg [read $fh]; close $fh
regexp {(?s)\.subckt clkgen .*?\.ends} $cg body
# fault 1: both NORs turned into NANDs (pfets in parallel, nfets in series)
set f1 [string map {".subckt clkgen " ".subckt clkgen_nand "} $body]
set k 0
foreach g {NA NB} o {n1 n2} {
    incr k [regsub -line "^XM${g}pa ${g}_m (\\S+) vdd vdd" $f1 "XM${g}pa $o \\1 vdd vdd" f1]
    incr k [regsub -line "^XM${g}pb $o (\\S+) ${g}_m vdd" $f1 "XM${g}pb $o \\1 vdd vdd" f1]
    incr k [regsub -line "^XM${g}na $o (\\S+) vss vss" $f1 "XM${g}na $o \\1 ${g}_m vss" f1]
    incr k [regsub -line "^XM${g}nb $o (\\S+) vss vss" $f1 "XM${g}nb ${g}_m \\1 vss vss" f1]
}
test::ok "fault 1 planted (8 NOR devices rewired as NANDs)" [expr {$k == 8}] $k
# fault 2: the delay chains removed (each NOR is closed straight by the other buffered phase)
set f2 [string map {".subckt clkgen " ".subckt clkgen_nodly "} $body]
set k 0
foreach g {NA NB} o {n1 n2} d {d2 d1} p {ph2 ph1} {
    incr k [regsub -line "^(XM${g}pb $o) $d " $f2 "\\1 $p " f2]
    incr k [regsub -line "^(XM${g}nb $o) $d " $f2 "\\1 $p " f2]
}
test::ok "fault 2 planted (4 NOR inputs moved from d1/d2 to ph1/ph2)" [expr {$k == 4}] $k
set faults [file join $out clkgen_faults.spice]
set fh [open $faults w]; puts $fh "$f1\n$f2"; close $fh

set circ ".include [file join $out sub clkgen.spice]
.include [file join $out sub tgate.spice]
.include $faults
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
"
set ctl ""
foreach v {good nand nodly} sub {clkgen clkgen_nand clkgen_nodly} {
    # load per phase: 8 switch gates of the two loops (about 20 fF each, plus wiring)
    append circ "X$v clk ${v}_1 ${v}_1b ${v}_2 ${v}_2b vdd 0 $sub\n"
    foreach n {1 2} { append circ "C${v}$n ${v}_$n 0 100f\nC${v}${n}b ${v}_${n}b 0 100f\n" }
}
# transmission gate, closed, between a (swept) and a - 1 mV
append circ "Xtg a b vdd 0 vdd 0 tgate\nVa a 0 0.9\nEb b x a 0 1\nVx x 0 -1m\n"
append ctl "tran 0.02n 400n\n"
foreach v {good nand nodly} {
    append ctl "let both = min(v(${v}_1), v(${v}_2))\n"
    append ctl "meas tran ${v}_ov max both from=100n to=400n\necho @@R ${v}_overlap \$&${v}_ov\n"
    # dead times: ph1 falls (clk falls at 160 ns) -> ph2 rises; ph2 falls (clk rises at 210 ns) -> ph1 rises
    append ctl "meas tran ${v}_a when v(${v}_1)=0.9 fall=1 from=150n\nmeas tran ${v}_b when v(${v}_2)=0.9 rise=1 from=150n\n"
    append ctl "meas tran ${v}_c when v(${v}_2)=0.9 fall=1 from=200n\nmeas tran ${v}_d when v(${v}_1)=0.9 rise=1 from=200n\n"
    append ctl "let ${v}_g1 = ${v}_b - ${v}_a\nlet ${v}_g2 = ${v}_d - ${v}_c\n"
    append ctl "echo @@R ${v}_gap1 \$&${v}_g1\necho @@R ${v}_gap2 \$&${v}_g2\n"
}
append ctl "dc va 0.7 1.1 0.02\nlet ron = 1e-3/abs(i(vx))\nlet rmax = vecmax(ron)\necho @@R ron_max \$&rmax\n"
set res [ngspice::run -block tests -view tuning_sch -name clkgen -circuit $circ -control $ctl]
set r [dict get $res [corners::set_of typ]]
proc fig {r k} { if {[dict exists $r $k]} { return [dict get $r $k] }; return nan }
proc nonoverlap {r v} {
    set ov [fig $r ${v}_overlap]; set g1 [fig $r ${v}_gap1]; set g2 [fig $r ${v}_gap2]
    if {"nan" in [list $ov $g1 $g2]} { return 0 }
    expr {$ov < 0.9 && $g1 >= 1e-9 && $g2 >= 1e-9}
}
foreach v {good nand nodly} {
    puts [format "   %-6s max(min(ph1,ph2)) %s V, dead times %s / %s s" $v [fig $r ${v}_overlap] [fig $r ${v}_gap1] [fig $r ${v}_gap2]]
}
test::ok "clkgen: ph1, ph2 never both high, dead time >= 1 ns on both edges" [nonoverlap $r good]
test::ok "fault 1 (NAND for NOR) fails the non-overlap check" [expr {![nonoverlap $r nand]}]
test::ok "fault 2 (no delay chain) fails the non-overlap check" [expr {![nonoverlap $r nodly]}]
test::ok "tgate Ron <= 6 kohm over 0.7..1.1 V (tt): [fig $r ron_max] ohm" \
    [expr {[fig $r ron_max] ne "nan" && [fig $r ron_max] <= 6000}]

# ---------------------------------------------------------------- loop bench at typical
# (stage sch_tuning of tests/benches.tcl: tuning/bench.tcl at the CI points, 40 us from the rails)
test::need sch_tuning
set rf [file join $env::run tuning sch loop.res]
set L [expr {[file exists $rf] ? [dict get [ngspice::load $rf] $corners::typical] : {}}]
set figs {vcn_final vcp_final t_settle ripple_vcn ripple_vcp gm_n gm_p gm_target settled}
set miss [lmap k $figs {expr {[dict exists $L $k] ? [continue] : $k}}]
test::ok "loop bench reports [join $figs {, }]" [expr {![llength $miss]}] "missing $miss"
if {![llength $miss]} {
    dict with L {
        test::ok "settled within the run (t_settle [format %.1f [expr {$t_settle*1e6}]] us < 100 us)" \
            [expr {$settled == 1 && $t_settle < 100e-6}]
        test::ok "Vcn [format %.3f $vcn_final] V in 1.2..1.75, Vcp [format %.3f $vcp_final] V in 0.05..0.6" \
            [expr {$vcn_final > 1.2 && $vcn_final < 1.75 && $vcp_final > 0.05 && $vcp_final < 0.6}]
        test::ok "replica Gm within 5 % of fclk*Csc (N [format %.2f [expr {$gm_n*1e6}]], P [format %.2f [expr {$gm_p*1e6}]] uA/V)" \
            [expr {abs($gm_n/$gm_target - 1) < 0.05 && abs($gm_p/$gm_target - 1) < 0.05}]
        test::ok "ripple p-p below 2 mV (N [format %.2f [expr {$ripple_vcn*1e3}]], P [format %.2f [expr {$ripple_vcp*1e3}]] mV)" \
            [expr {$ripple_vcn < 2e-3 && $ripple_vcp < 2e-3}]
    }
}

# ---------------------------------------------------------------- the settle row can fail
source [file join $root lib spec.tcl]
set srow [dict get [spec::load [file join $root tuning spec.tcl]] tuning.settle]
source [file join $root tuning bench.tcl]
set tlong $tuning_bench::tlong
test::ok [format "tlong %.0f us - the 5 us window > the row's limit (%s us)" [expr {$tlong*1e6}] [spec::limit_text $srow]] \
    [expr {($tlong - 5e-6) * [dict get $srow -scale] > [dict get $srow -max]}]
if {![llength $miss]} {
    test::ok "typical settled in the first run (t_run [dict get $L t_run] s = 40 us): no second transient" \
        [expr {abs([dict get $L t_run] - 40e-6) < 1e-9}]
}
set sdir [test::dir tuning_settle]
# both stand-ins run at once (each bench one ngspice job), then are judged
set cases {slow 60e-6 medium 10e-6}
set pipes {}
foreach {name tau} $cases {
    set net [file join $sdir standin_$name.spice]
    set fh [open $net w]
    puts $fh "* deliberate test stand-in for tuning.sch (not the design): each control voltage relaxes
* to its lock value with time constant $tau from the bench's .ic (vcn 0, vcp vdd)
.subckt relax out vref vss tgt=1 tau=1u
Vt t vss {tgt}
Rl t vi {tau/1n}
Cl vi vss 1n
Ro vi out 1
Co out vss 1p
Rx x vref 1k
.ends
.subckt tuning clk vref vbn vbp ibias vcn vcp vdd vss
Xn vcn vref vss relax tgt=1.4 tau=$tau
Xp vcp vref vss relax tgt=0.4 tau=$tau
Rc clk vss 1meg
Rb ibias vss 100k
.ends
.subckt ota v1 v2 a b c out vdd vss
G1 out vss v1 v2 10u
.ends"
    close $fh
    dict set pipes $name [open "|[list [env::tclsh] [file join $root tuning bench.tcl] -set typ -netlist $net -view tests_settle -name $name -jobs 1] 2>@1"]
}
foreach {name tau} $cases {
    set ch [dict get $pipes $name]
    set out [read $ch]
    catch {close $ch}
    set rf [file join $env::run tuning tests_settle $name.res]
    set S [expr {[file exists $rf] && [dict exists [ngspice::load $rf] $corners::typical] ? [dict get [ngspice::load $rf] $corners::typical] : {}}]
    if {![dict exists $S t_settle] || ![dict exists $S t_run] || ![dict exists $S settled]} {
        test::ok "stand-in $name: bench reports t_settle, t_run, settled" 0 $out; continue
    }
    set ts [dict get $S t_settle]; set v [expr {$ts * [dict get $srow -scale]}]
    test::ok [format "stand-in %s (tau %.0f us): not settled in 40 us, run again to %.0f us" $name [expr {$tau*1e6}] [expr {[dict get $S t_run]*1e6}]] \
        [expr {abs([dict get $S t_run] - $tlong) < 1e-9 && [string match "*not settled within 35 us: run again*" $out]}] $out
    if {$name eq "slow"} {
        # vcp = 0.4 V + 1.4 V exp(-t/60 us) moves 19 mV over 105..110 us, more than twice 1 % of
        # its mean there: outside the band at both ends of the window, t_settle = t_run
        test::ok [format "stand-in slow: t_settle %.1f us, not settled: the row FAILs (%s)" [expr {$ts*1e6}] [spec::limit_text $srow]] \
            [expr {[dict get $S settled] == 0 && $ts > 100e-6 && ![spec::passes $srow $v]}]
    } else {
        # vcp: 1.4 V exp(-t/tau) < 1 % of 0.4 V at tau ln(350) = 58.6 us
        test::ok [format "stand-in medium: t_settle %.1f us (58.6 us), settled: the row passes" [expr {$ts*1e6}]] \
            [expr {[dict get $S settled] == 1 && abs($ts - 58.6e-6) < 3e-6 && [spec::passes $srow $v]}]
    }
}
test::done
