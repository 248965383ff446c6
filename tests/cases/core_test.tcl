# Core (filter + tuning loops in one cell): core/core.sch netlists in both modes (simulation
# as a .subckt, and LVS) with the pins in out clk vref vbn vbp ibias vcn vcp vdd vss, its
# flattened devices are exactly the filter's plus the tuning block's (per model and in
# total), only kit devices and no ideal element inside. Then the core benches in their
# SHORT form at typical (core/bench.tcl -short 1, view coretest; three processes at once):
# every figure the spec tables read is reported (values may fail the spec).
# Planted faults:
#  (a) the THD computation (core_bench::fftctl) on a synthetic B-source waveform
#      sin + 0.01 sin(3x) gives -40 dB within 0.5 dB on a coherent record; the same
#      analysis on a record that is not coherent (the input at 113 kHz, 2.26 cycles) is
#      flagged (coherent 0) and its figures move (THD off by > 3 dB or leakage > -20 dB);
#  (b) the clock halved (5 MHz against 10 MHz) lowers the cutoff the loop tunes to:
#      f3db(5 MHz) / f3db(10 MHz) < 0.7 (see the check for why not 0.5).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need_filter_hand
source [file join $root lib xschem.tcl]
source [file join $root core bench.tcl]

set t0 [clock milliseconds]
set out [file join $root run test core]
file delete -force $out
file mkdir $out
set view coretest

# ---------------------------------------------------------------- netlists
set allowed {nfet_01v8 pfet_01v8 cap_mim_m3_1 res_high_po res_high_po_0p35 nfet_01v8_lvt pfet_01v8_lvt}
# per model count (MIM unit cells and multipliers included) and instance count
proc tally {devs} {
    set t [dict create]; set n 0
    foreach d $devs { dict incr t [dict get $d model] [dict get $d m]; incr n }
    return [list $t $n]
}
set ref {}
foreach {s} {filter tuning} {
    set net [xschem::netlist [file join $root $s $s.sch] [file join $out parts] sub]
    lappend ref [tally [xschem::devices $net $s]]
}
set want [dict create]; set nwant 0
foreach r $ref { lassign $r t n; dict for {k v} $t { dict incr want $k $v }; incr nwant $n }
set subnet ""
foreach {mode lvs} {sub sub lvs 1} {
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
set r [dict get [ngspice::run -block test -view core -name thd_synth -circuit $circ -control $ctl -timeout 60] $corners::typical]
proc fig {r k} { expr {[dict exists $r $k] ? [dict get $r $k] : "nan"} }
puts [format "   synthetic: coherent thd %s dB (hd3 %s, leak %s dB, npts %s); non-coherent thd %s dB, leak %s dB, coherent %s" \
    [fig $r c_thd] [fig $r c_hd3] [fig $r c_leak_db] [fig $r c_npts] [fig $r n_thd] [fig $r n_leak_db] [fig $r n_coherent]]
test::ok "fault (a): coherent record, sin + 0.01 sin(3x): THD -40 dB within 0.5 dB ([fig $r c_thd])" \
    [expr {[fig $r c_thd] ne "nan" && abs([fig $r c_thd] + 40) < 0.5 && [fig $r c_coherent] == 1 && [fig $r c_npts] == 2048}]
test::ok "fault (a): coherent record has no leakage (leak [fig $r c_leak_db] dB < -80)" \
    [expr {[fig $r c_leak_db] ne "nan" && [fig $r c_leak_db] < -80}]
test::ok "fault (a): non-coherent record (2.26 cycles) flagged and its figures move" \
    [expr {[fig $r n_coherent] == 0 && [fig $r n_thd] ne "nan" && (abs([fig $r n_thd] + 40) > 3 || [fig $r n_leak_db] > -20)}]

# ---------------------------------------------------------------- short benches at typical
# vcn/vcp for thd, cm, noise (the short form does not wait for a settling run): the loop
# bench's settled values when present, else the loop's typical values
set vc {1.467 0.356}
set lf [file join $env::run tuning sch loop.res]
if {[file exists $lf]} {
    set L [ngspice::load $lf]
    if {[dict exists $L $corners::typical vcn_final]} {
        set vc [list [dict get $L $corners::typical vcn_final] [dict get $L $corners::typical vcp_final]]
    }
}
set bench [file join $root core bench.tcl]
set common [list -set typ -view $view -short 1 -netlist $subnet]
set runs [list \
    tune_power [list {*}$common -only {tune power} -fclks {5 10} -jobs 2] \
    thd        [list {*}$common -only thd -vc $vc -jobs 1] \
    cm_noise   [list {*}$common -only {cm noise} -vc $vc -jobs 1]]
set chans {}
set tb [clock milliseconds]
foreach {name args} $runs {
    lappend chans $name [open "|[list tclsh $bench {*}$args] 2>@1" r]
}
foreach {name ch} $chans {
    set log [read $ch]
    set code [catch {close $ch} err]
    set fh [open [file join $out $name.log] w]; puts $fh $log; close $fh
    foreach l [split $log \n] { if {[string match "== core bench*:*" $l] || [string match "*thd=*" $l] || [string match "*sim:*" $l] || [string match "*p_total*" $l]} { puts "   $l" } }
    test::ok "core bench ($name: [lrange [dict get $runs $name] 8 end]) runs" [expr {!$code}] [string range $log end-600 end]
}
puts [format "   benches: %.0f s wall" [expr {([clock milliseconds] - $tb) / 1000.0}]]

proc resfile {args} { set f [file join $::env::run {*}$args]; expr {[file exists $f] ? [test::readres $f] : {}} }
set checks [list \
    [list filter $view tune.res] {fc_5 fc_10 fc_min fc_max fclk_16 fclk_24 vcn_5 vcp_5 vcn_10 vcp_10 settled_10} \
    [list tuning $view power.res] {p_total i_vdd p_refs} \
    [list filter $view thd.res] {thd hd2 hd3 hd4 hd5 out_amp leak_db coherent osc_pp thd_a200 thd_a400 thd_a600 thd_a800 thd_a1000 thd_a1200 thd_a1400 thd_loop spur_dbc} \
    [list tuning $view spur.res] {spur_dbc spur_max_dbc thd_loop} \
    [list filter $view cm.res] {dgain df3db_pct gain_cm200 gain_cm1600 f3db_cm900} \
    [list filter $view noise.res] {noise_vrms dr_db gain_pb f3db hand_dr_db}]
foreach {path figs} $checks {
    set R [resfile {*}$path]
    set miss [lmap k $figs {expr {[dict exists $R $k] ? [continue] : $k}}]
    test::ok "[join $path /]: reports [join $figs {, }]" [expr {![llength $miss]}] "missing $miss"
}
test::ok "thd: the record was coherent (coherent 1)" [expr {[dict exists [resfile filter $view thd.res] coherent] && [dict get [resfile filter $view thd.res] coherent] == 1}]

# ---------------------------------------------------------------- fault (b): fclk halved
set T [resfile filter $view tune.res]
if {[dict exists $T fc_5] && [dict exists $T fc_10]} {
    set ratio [expr {[dict get $T fc_5] / [dict get $T fc_10]}]
    # the loop must follow the clock: the cutoff falls well below its 10 MHz value. Not 0.5
    # exactly: the loops force the chord Gm over 0..Vb, which crosses the OTA's rectifier
    # dead band (P cell's window edge .. T/Gm, ota/hand.tcl), so the cutoff is an affine, not a
    # proportional, function of fclk (measured 0.375 at typical after the trickle was added)
    test::ok [format "fault (b): fclk 5 MHz against 10 MHz: f3db %.3f / %.3f MHz = %.3f (< 0.7: the loop follows the clock)" \
        [expr {[dict get $T fc_5]/1e6}] [expr {[dict get $T fc_10]/1e6}] $ratio] [expr {$ratio < 0.7}]
} else {
    test::ok "fault (b): f3db at 5 and 10 MHz reported" 0
}
puts [format "   core test: %.0f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
test::done
