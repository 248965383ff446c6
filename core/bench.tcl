# Core benches (schematic view): the one-cell core (core/core.sch = filter + tuning loops,
# the loops' vcn/vcp driving the filter) and the filter with vcn/vcp held at the loop's
# settled values.
#
# Usage: tclsh core/bench.tcl ?-set typ|ci|full? ?-view sch|pex? ?-only {tune thd cm noise power}?
#          ?-fclks {6 8 10 12 15}? ?-short 0|1? ?-vc {vcn vcp}? ?-start guess|rails? ?-jobs N?
#          ?-netlist FILE (default: sch, the xschem netlist of core/core.sch, top as a .subckt;
#          pex, the extracted core/core.mag beside the extracted filter, make core-layout;
#          its transients run about 8x slower than the schematic's, timeouts scale by 8;
#          every timeout has x3 slack for a shared machine, proc tmo)?
#   -fclks   clock frequencies (MHz) of the tune bench. Five by default for every set; one
#            transient per point and fclk (typical: ~2-3 min on 8 cores; ci: ~6 min; full:
#            225 transients, about 1 h on 8 cores). To cut the ci/full run use -fclks {8 12}:
#            fc_min/fc_max are then the cutoffs at 8 and 12 MHz (not the tuning-range ends)
#            and fclk_16/fclk_24 are extrapolated (marked extrap_16/extrap_24 = 1).
#   -short 1 a short form of every bench (make test's CI figures): 8 us settling transients,
#            one-cycle THD records (1024 points, still coherent) without the typical point's
#            amplitude sweep, the loops-running spur run 2 + 10 us at 2048 points, noise at 20
#            points per decade.
#   -settle T  settling transient length in us (window W = T/4), whatever -short says; 0: the
#            default (16 us, short 8 us). make core-sch runs tune/power with -settle 8 (the loop
#            settles in ~8 us from the start guess; a point whose drift over the last W is still
#            > 2 mV gets its second transient) and thd/cm/noise on those values (-reuse 1).
#   -vc      use these vcn vcp (V) at every point instead of the loop's settled values
#            (thd, cm, noise; for tests only: results then do not describe the tuned filter)
#   -only settle -fclk F  (internal) one settling transient per point at F MHz, run/core/<view>/settle_f<F>.res
#   -loopsnet FILE  (internal) the -loops tuning netlist the parent wrote (proc loopsnetlist): the
#            settle children of one run share it and never write it (a child rewriting it while
#            another read it left that one without .subckt tuning: a whole fclk MISSING)
#   -loops core|tuning  what the settling transient simulates (default core): core, the whole
#            core (loops and filter, the filter idle at in = vref); tuning, the tuning block alone
#            (core/core.sch's .subckt tuning; -view pex: the extracted tuning cells under the
#            schematic's top level, proc loopsnetlist), about 5x faster: the filter's OTAs load
#            vcn/vcp only with gates, so the settled DC values are the same (measured at tt, sch,
#            10 MHz, 8 us: vcn 1.49216 / 1.49217 V, vcp 0.317833 / 0.317841 V, f3db 2.0435 MHz
#            both, p_total 1.4440 / 1.4458 mW, core / tuning; 28 s of CPU against ~85); the
#            extracted cells without the core-level routing do differ (tt, 10 MHz, 8 us: vcn
#            1.50704 / 1.50644 V, vcp 0.29134 / 0.30267 V, f3db 2.261 / 2.156 MHz, p_total
#            1.683 / 1.593 mW, whole extracted core / extracted tuning cells; 154 s of CPU against
#            ~28): make core-pex runs the whole extracted core. p_total adds the filter's DC
#            supply current at the settled values (an op of the AC deck, in = vref) to the
#            block's average; the loops-running spur/thd_loop run stays on the whole core
#   -nospur 1  skip the thd bench's core run with the loops running (spur, thd_loop)
#   -reuse 1   take a fclk's settled values from an earlier run's run/core/<view>/settle_f<F>.res
#            when it holds every point (e.g. thd after a separate tune run on the extracted core)
#   -start   guess (default): the loop transient starts with vcn/vcp (and the integrator
#            outputs) at a guess: for the extracted view the schematic's settled values at the
#            same point and fclk (run/core/sch/settle_f<F>.res) when present, else
#            run/tuning/<view>/loop.res (10 MHz, tuning/bench.tcl), else the
#            OTA bench's vcn/vcp (run/ota/<view>/ota.res, the loops' target at 10 MHz), moved
#            by +17.8 mV/MHz (vcn) and -19.6 mV/MHz (vcp) for other fclk (slopes measured on
#            the core at tt: 6 -> 15 MHz), else 1.45 V / 0.36 V; the loop then settles by itself
#            in ~8 us. rails: start at the rails like tuning/bench.tcl (40 us transients).
#            The start-up time itself is tuning/bench.tcl's figure (loop.t_settle), not here.
#
# Settling transient (shared by tune and power; proc settle): core with in = vref (DC),
#   clk a 0..vdd square wave at fclk (1 ns edges), vref = vdd/2, vbn/vbp = vref +/- Vb (tuning/hand.tcl),
#   ibias 1 uA from vdd into the core's ibias pin; tran 1n T 0 5n, T = 16 us (short: 8 us);
#   settled values = averages over the last W = 4 us (short: 2 us; an integer number of clock
#   periods for every fclk used); drift = that average minus the one over the W before it;
#   settled = 1 when |drift| < 2 mV on both; a point not settled gets one more transient of
#   the same length started from its last values (figure retried = 1; not when vcn or vcp is
#   within 20 mV of a rail: railed = 1, the loop is saturated) and keeps that result,
#   settled or not (settled_<F> in tune.res says which). Supply current averaged over the same last W.
#   The same deck then sources a filter-only AC deck (run/core/<view>/acdeck/<point>.cir):
#   AC analysis cannot linearise a clocked circuit, so the filter's AC response is taken with
#   vcn/vcp held by DC sources at the loop's settled values (ac dec 50 1k..20 MHz; f3db the
#   first fall 3 dB below the 100 kHz gain).
#
# Benches (procs of the same name); results run/<block>/<view>/<bench>.res, lines
# "<point> <name> <value>", the names the spec tables read:
#  tune  -> run/filter/<view>/tune.res: fc_<F> (f3db at fclk F MHz, Hz), gain_<F>, vcn_<F>,
#           vcp_<F>, drift_vcn_<F>, drift_vcp_<F>, settled_<F>, p_total_<F>; fc_min (f3db at
#           the lowest fclk whose loops settled and are not railed), fc_max (at the highest;
#           proc range: a loop still drifting or railed is not tuning, fcmin_fclk/fcmax_fclk say
#           which fclk), fclk_16, fclk_24 (fclk in Hz for f3db 1.6 / 2.4 MHz, piecewise linear in
#           those (f3db, fclk) points; extrapolated from the end segment when outside, then
#           extrap_16 / extrap_24 = 1).
#  thd   -> run/filter/<view>/thd.res: filter alone, vcn/vcp sources at the settled values
#           for 10 MHz; in = vref + A sin(2 pi 100 kHz t), A = 0.7 V (1.4 Vpp).
#           Sampling: settle 10 us (one cycle) discarded, record of ncyc = 2 cycles (20 us;
#           short: 1 cycle), tran step = max step = dt = T_rec/npts, npts = 2048 (short 1024),
#           the record is npts samples tstart .. tstart + (npts-1) dt, so it holds exactly
#           ncyc cycles (coherent) and ngspice's fft needs no zero padding (power of two);
#           `linearize`, `set specwindow=none` (rectangular), `fft`; fundamental at bin ncyc,
#           harmonic k at bin k ncyc. Figures: thd (dB, harmonics 2..5), hd2..hd5 (dBc),
#           out_amp (V, fundamental at out), leak_db (power in all other non-DC bins over the
#           fundamental: small when the record is coherent), coherent (1 when fsig T_rec is an
#           integer), npts; and a stability check of the same filter: no input, a 100 nA x
#           100 ns current kick into out at 1 us, osc_pp = p-p of out over 15..20 us, stable =
#           1 when below 10 mV (an oscillating filter makes thd meaningless: leak_db then shows
#           that most of the output power is not at the input's harmonics). At typical also thd_a<mVpp> for 200..1400 mVpp (step 200) and
#           run/filter/<view>/thd/thd_vs_amp.txt (mVpp thd_dB); and, at the CI points (typical, ss_125_1.71, ff_-40_1.89) of the set, the core with the loops
#           running and the clock present (start from the settled values: .ic on vcn/vcp and
#           the integrator outputs), same input, settle 10 us (short 2 us), record 20 us (short
#           10 us) at npts 8192 (short 2048: fclk still at bin 100 of 1024): thd_loop and the clock spur at fclk on out,
#           spur_dbc = |out(fclk)| / |out(100 kHz)| in dB, spur_max_dbc (largest bin within
#           fclk +/- 300 kHz), written to run/tuning/<view>/spur.res (row tuning.spur:
#           sch spur.spur_dbc).
#  cm    -> run/filter/<view>/cm.res: filter AC with in at DC = CM for CM = 0.2 0.55 0.9 1.25
#           1.6 V (vref = vdd/2 stays): gain_cm<mV>, f3db_cm<mV>; dgain = max - min of the
#           passband (100 kHz) gain in dB; df3db_pct = (max - min f3db) / f3db at CM = vdd/2.
#  noise -> run/filter/<view>/noise.res: ngspice noise analysis (kit device noise, thermal and
#           flicker) of the filter with vcn/vcp sources at the settled values; output noise
#           integrated 1 kHz .. f3db (noise_vrms); signal = 1.4 Vpp at in times the passband
#           gain, as rms (0.7 Vpp out at -6 dB: 0.2475 Vrms); dr_db = 20 log10(signal/noise).
#           The hand figures (run/filter/hand/noise.res: dr_db, noise_pb_vrms, white OTA
#           noise over 0..fc) are printed beside it and kept as hand_dr_db, hand_noise_vrms.
#  power -> run/tuning/<view>/power.res: from the 10 MHz settling transient (clock running,
#           loops settled, in = vref): p_total = vdd (I(vdd) + 1 uA ibias) (W): the supply
#           current of the core plus the bias current, which comes from the supply side; the
#           reference sources' average power (vref, vbn, vbp; bench sources standing for the
#           tile's reference buffers) is reported apart as p_refs and NOT counted in p_total.
# Each bench prints the time it took.
source [file join [file dirname [file normalize [info script]]] .. lib ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib xschem.tcl]

namespace eval core_bench {
    # Vb of the loops' replicas (vbn/vbp = vref +/- Vb): the tuning hand analysis's
    variable vb [ngspice::hand tuning vb]
    variable fin 1e5
    variable failed 0
    variable amp 0.7
    variable cms {0.2 0.55 0.9 1.25 1.6}
    variable amps {0.2 0.4 0.6 0.8 1.0 1.2 1.4}
    variable slope_n 0.0178
    variable slope_p -0.0196
    variable settle_cache [dict create]
    variable o
    array set o {}
    variable script [file normalize [info script]]
}

# fclk (MHz) as a figure suffix: 10 -> 10, 7.5 -> 7p5
# ngspice::save into a folder that may not exist yet, with the results' stamp (lib/stamp.tcl) the
# first time this process writes the file (tune.res and power.res are written from what the
# settle children ran, so the stamp is taken when the parent writes them)
proc core_bench::save {res args} {
    variable o
    set f [file join $env::run {*}$args]
    file mkdir [file dirname $f]
    stamp::once [stamp::of $f] [stamp::setname [corners::set_of $o(-set)]]
    ngspice::save $res $f
}

# Hung-deck guard (s per point) of a run whose transient takes about BASE s on a free core:
# x10 for a loaded 2-core machine, x8 more for the extracted view, never below the driver's
# default (3600 s). It ends a hung deck, it does not time the run.
proc core_bench::tmo {base} {
    variable o
    return [expr {int(max(3600, $base * 10 * ($o(-view) eq "pex" ? 8 : 1)))}]
}

proc core_bench::ftag {f} { return [string map {. p} [expr {$f == int($f) ? int($f) : $f}]] }

# A netlist's text with the files it .includes (one level) appended
proc core_bench::text {netlist} {
    set f [open $netlist r]; set txt [read $f]; close $f
    foreach {- inc} [regexp -all -inline -line -nocase {^\.include\s+(\S+)\s*$} $txt] {
        if {[file exists $inc]} { set f [open $inc r]; append txt \n [read $f]; close $f }
    }
    return $txt
}

# Port line of a subckt in the netlist; the instance connects by name (vss -> 0).
proc core_bench::instance {netlist cell name {map {}}} {
    set txt [text $netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $txt -> pins]} { error "no .subckt $cell in $netlist" }
    return "$name [string map [concat {vss 0} $map] [string trim $pins]] $cell"
}

proc core_bench::sources {} {
    variable vb
    return "Vdd vdd 0 {vdd}\nVref vref 0 {vdd/2}\nVbn vbn 0 {vdd/2+$vb}\nVbp vbp 0 {vdd/2-$vb}\nIib vdd ibias 1u\n"
}

# The core with the clock at fclk (MHz); vin the Vin source spec (between in and vref);
# .ic from the parameters vcn0/vcp0 (set per point by the control).
proc core_bench::corecircuit {netlist fclk vin} {
    return [clocked $netlist $fclk "Vin in vref $vin\n[instance $netlist core Xdut]" [loopnode $netlist]]
}

# A clocked deck: NETLIST included, the bench sources, the clock at fclk (MHz), the lines
# INST (the instance and its own sources), and the .ic of the loops' nodes (PATTERN, as loopnode's)
proc core_bench::clocked {netlist fclk inst n} {
    set per [expr {1e-6 / $fclk}]
    set pw [expr {$per / 2 - 1e-9}]
    set c ".include $netlist\n.param vcn0=1.45 vcp0=0.36\n[sources]"
    append c "Vclk clk 0 pulse(0 {vdd} 0 1n 1n $pw $per)\n$inst\n"
    append c ".ic v(vcn)={vcn0} v([format $n n vi])={vcn0} v(vcp)={vcp0} v([format $n p vi])={vcp0}"
    append c " v([format $n n x])={vdd/2} v([format $n p x])={vdd/2}\n"
    return $c
}

# The tuning block alone (-loops tuning) with the clock at fclk (MHz): the settling transient's
# circuit when the filter is left out of it (see -loops); .ic as corecircuit's.
proc core_bench::loopscircuit {netlist fclk} {
    return [clocked $netlist $fclk [instance $netlist tuning Xdut] "xdut.x%s.%s"]
}

# The netlist holding the tuning block of a view for -loops tuning: sch, the view's netlist
# (core/core.sch's holds .subckt tuning); pex, the extracted tuning cells (clkgen nbias ntune
# ptune, <run>/tuning/pex/<cell>.spice, make pex or tests/extract.tcl) under the schematic's
# top-level .subckt tuning (its four instances and their nets; the core-level routing between
# the cells is not in it).
proc core_bench::loopsnetlist {view} {
    variable o
    if {$view ne "pex"} { return $o(-netlist) }
    if {$o(-loopsnet) ne ""} { return $o(-loopsnet) }
    set f [file join $env::run core pex loops_view.spice]
    set s "* tuning block, view pex: the extracted tuning cells under the schematic's top level\n"
    foreach c {clkgen nbias ntune ptune} {
        set x [file join $env::run tuning pex $c.spice]
        if {![file exists $x]} { error "core/bench.tcl -loops tuning -view pex: $x missing (make pex)" }
        append s ".include $x\n"
    }
    set sch [xschem::netlist [file join $env::root tuning tuning.sch] [file join $env::run core pex loops_netlist] sub]
    set fh [open $sch]; set txt [read $fh]; close $fh
    set i [string first "\n.subckt tuning " "\n$txt"]
    set j [string first "\n.ends" $txt $i]
    if {$i < 0 || $j < 0} { error "no .subckt tuning in $sch" }
    append s "[string range $txt $i [expr {$j + 5}]]\n"
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $s; close $fh
    set o(-loopsnet) $f
    return $f
}

# Name pattern (format LOOP NODE, LOOP n|p) of a tuning loop's internal node in the core
# instance Xdut: the schematic netlist keeps the hierarchy (xdut.xtune.xn.vi), the extracted
# core is flat with the layout's instance paths (xdut.xn/vi, lib/layout.tcl labels vi and x).
proc core_bench::loopnode {netlist} {
    set txt [text $netlist]
    if {[regexp -nocase -line {^\.subckt\s+tuning\s} $txt]} { return "xdut.xtune.x%s.%s" }
    return "xdut.x%s/%s"
}

# The netlist of a view: sch, the xschem netlist of core/core.sch; pex, the extracted core
# (run/core/pex/core.spice, make core-layout) with the extracted filter beside it
# (run/filter/pex/filter.spice, make filter-layout) for the filter-only decks.
proc core_bench::viewnetlist {view} {
    if {$view ne "pex"} {
        return [xschem::netlist [file join $env::root core core.sch] [file join $env::run core $view netlist] sub]
    }
    set f [file join $env::run core pex core_view.spice]
    file mkdir [file dirname $f]
    set s "* core view pex: extracted core and filter (C + coupling)\n"
    variable o
    foreach {blk c} {core core filter filter} {
        set x [file join $env::run $blk pex $c.spice]
        # -loops tuning without the spur run needs only the filter (loopsnetlist: the loops)
        if {$blk eq "core" && $o(-loops) eq "tuning" && $o(-nospur) && ![file exists $x]} continue
        if {![file exists $x]} { error "core/bench.tcl -view pex: $x missing (make $blk-layout)" }
        append s ".include $x\n"
    }
    set fh [open $f w]; puts -nonewline $fh $s; close $fh
    return $f
}

# The filter alone, vcn/vcp from sources (set per point by the control).
proc core_bench::filtcircuit {netlist vin} {
    return ".include $netlist\n[sources]Vvcn vcn 0 1.4\nVvcp vcp 0 0.4\nVin in vref $vin\n[instance $netlist filter Xf]\n"
}

# Control text selecting per-point values: vals dict point -> {name value ...};
# sets the ngspice variables (set name = value) of the matching point.
proc core_bench::select {vals} {
    set c "set _pt = \"%POINT%\"\n"
    dict for {pt kv} $vals {
        append c "strcmp _cmp \$_pt \"$pt\"\nif \$_cmp = 0\n"
        dict for {k v} $kv { append c "set $k = $v\n" }
        append c "end\n"
    }
    return $c
}

# ---------------------------------------------------------------- THD / spectrum
# Sampling of a coherent record: ncyc cycles of fsig in npts samples.
# Returns dict dt tstart tstop cycles coherent.
proc core_bench::sampling {fsig ncyc npts tsettle} {
    set trec [expr {double($ncyc) / $fsig}]
    set dt [expr {$trec / $npts}]
    return [dict create dt $dt tstart $tsettle tstop [expr {$tsettle + ($npts - 1) * $dt}] trec $trec]
}

# Control text: FFT of vector vec (already linearized at dt with npts points) and the
# figures (prefix p): p_thd p_hd2..5 p_amp p_leak p_npts. The fundamental at bin
# round(fsig trec); coherent flag reported as p_coherent.
proc core_bench::fftctl {vec fsig trec npts p {extra {}}} {
    set cyc [expr {$fsig * $trec}]
    set n1 [expr {int(round($cyc))}]
    set coh [expr {abs($cyc - $n1) < 1e-6 ? 1 : 0}]
    set c "set specwindow=none\nfft $vec\nlet fm = mag($vec)\nlet nb = length(fm)\n"
    append c "let h1 = fm\[$n1\]\nlet hs = 0\n"
    set hsum "h1^2"
    for {set k 2} {$k <= 5} {incr k} {
        set b [expr {$k * $n1}]
        append c "let hd$k = db(fm\[$b\]/h1)\nlet hs = hs + fm\[$b\]^2\necho @@R ${p}hd$k \$&hd$k\n"
    }
    append c "let thdv = 10*log10(hs/h1^2)\n"
    append c "let pall = mean(fm^2)*nb - fm\[0\]^2 - h1^2 - hs\n"
    append c "let leak = 10*log10(abs(pall)/h1^2 + 1e-30)\n"
    append c "echo @@R ${p}thd \$&thdv\necho @@R ${p}out_amp \$&h1\necho @@R ${p}leak_db \$&leak\n"
    append c "let npt = 2*(nb-1)\necho @@R ${p}npts \$&npt\necho @@R ${p}coherent $coh\n"
    append c $extra
    return $c
}

# ---------------------------------------------------------------- settling transient
proc core_bench::acdecks {netlist pts dir} {
    file mkdir $dir
    foreach pt $pts {
        lassign [corners::parse $pt] p t v
        set f [open [file join $dir $pt.cir] w]
        puts $f "* filter AC at the loop's settled vcn/vcp\n.lib [env::modellib] $p\n.param vdd=$v"
        puts $f "[filtcircuit $netlist {dc 0 ac 1}].end"
        close $f
    }
}

# Start guesses per point: dict point -> {vcn0 V vcp0 V}
proc core_bench::guesses {pts fclk} {
    variable o; variable slope_n; variable slope_p
    set lf [file join $env::run tuning $o(-view) loop.res]
    # a view without its own loop bench (pex) starts from the schematic's settled values
    if {![file exists $lf]} { set lf [file join $env::run tuning sch loop.res] }
    set loop [expr {[file exists $lf] ? [ngspice::load $lf] : {}}]
    # else the OTA bench's tuning of the same view (the chord over 0..Vb at fclk*Csc for 10 MHz:
    # the loops' target), else the schematic's
    set of [file join $env::run ota $o(-view) ota.res]
    if {![file exists $of]} { set of [file join $env::run ota sch ota.res] }
    set ota [expr {[file exists $of] ? [ngspice::load $of] : {}}]
    # the extracted view: first the schematic's settled values at the same fclk (a few mV off)
    set sf [file join $env::run core sch settle_f[ftag $fclk].res]
    set sch [expr {$o(-view) ne "sch" && [file exists $sf] ? [ngspice::load $sf] : {}}]
    set out [dict create]
    foreach pt $pts {
        lassign [corners::parse $pt] p t v
        if {$o(-start) eq "rails"} { dict set out $pt [list vcn0 0 vcp0 $v]; continue }
        if {[dict exists $sch $pt vcn] && [dict exists $sch $pt vcp]} {
            dict set out $pt [list vcn0 [format %.4f [dict get $sch $pt vcn]] vcp0 [format %.4f [dict get $sch $pt vcp]]]
            continue
        }
        set n 1.45; set q 0.36
        if {[dict exists $loop $pt vcn_final] && [dict exists $loop $pt vcp_final]} {
            set n [dict get $loop $pt vcn_final]; set q [dict get $loop $pt vcp_final]
        } elseif {[dict exists $ota $pt vcn] && [dict exists $ota $pt vcp]} {
            set n [dict get $ota $pt vcn]; set q [dict get $ota $pt vcp]
        }
        set n [expr {min($v - 0.05, $n + $slope_n * ($fclk - 10))}]
        set q [expr {max(0.05, $q + $slope_p * ($fclk - 10))}]
        dict set out $pt [list vcn0 [format %.4f $n] vcp0 [format %.4f $q]]
    }
    return $out
}

proc core_bench::settlectl {fclk T W acdir guess {loops core}} {
    set c [select $guess]
    append c "alterparam vcn0 = \$vcn0\nalterparam vcp0 = \$vcp0\nreset\noption temp=%TEMP%\n"
    append c "save v(vcn) v(vcp) vdd#branch vref#branch vbn#branch vbp#branch\n"
    append c "tran 1n $T 0 5n\n"
    set t1 [expr {$T - $W}]; set t0 [expr {$T - 2 * $W}]
    foreach v {vcn vcp} {
        append c "meas tran ${v}_f avg v($v) from=$t1 to=$T\nmeas tran ${v}_e avg v($v) from=$t0 to=$t1\n"
        append c "meas tran ${v}_pp pp v($v) from=$t1 to=$T\nlet d_$v = ${v}_f - ${v}_e\n"
        append c "echo @@R $v \$&${v}_f\necho @@R drift_$v \$&d_$v\necho @@R ripple_$v \$&${v}_pp\n"
    }
    foreach s {vdd vref vbn vbp} {
        append c "meas tran i_$s avg ${s}#branch from=$t1 to=$T\necho @@R i_$s \$&i_$s\n"
    }
    append c "echo @@R vcn0 \$vcn0\necho @@R vcp0 \$vcp0\n"
    # (set before linearize: its new plot does not see the meas results)
    append c "set vnf = \"\$&vcn_f\"\nset vpf = \"\$&vcp_f\"\n"
    append c "let ivn = v(vcn)\nlet ivp = v(vcp)\nlinearize ivn ivp\nwrdata %DIR%/%POINT%_vc.txt ivn ivp\n"
    append c "source [file join $acdir %POINT%.cir]\noption temp=%TEMP%\n"
    append c "alter vvcn dc = \$vnf\nalter vvcp dc = \$vpf\n"
    # the loops alone: the filter's supply current at the settled values (in = vref, DC)
    if {$loops eq "tuning"} { append c "op\nlet ifl = vdd#branch\necho @@R i_filter \$&ifl\n" }
    append c "ac dec 50 1e3 2e7\nlet hdb = db(v(out))\nmeas ac gpb find hdb at=1e5\n"
    append c "let g3 = gpb - 3\nmeas ac f3 when hdb=\$&g3 fall=1\n"
    append c "echo @@R gain_pb \$&gpb\necho @@R f3db \$&f3\nwrdata %DIR%/%POINT%_ac.txt hdb\n"
    append c "remcirc\n"
    return $c
}

# One fclk (MHz) at the points: ngspice::run -block core -name settle_f<F>; adds p_total and
# settled. Returns dict point -> figures.
proc core_bench::settle1 {fclk pts} {
    variable o
    set res [settlerun $fclk $pts [guesses $pts $fclk] settle_f[ftag $fclk]]
    # points not settled: one more transient of the same length, started from where the
    # first one ended (its last-window averages); the result replaces the first (retried 1)
    # (not a point whose control sits within 20 mV of a rail: its loop is saturated there, it
    # will not settle by running longer; marked railed 1)
    set again [dict create]
    dict for {pt f} $res {
        if {[dict exists $f settled] && ![dict get $f settled]} {
            set v [lindex [corners::parse $pt] 2]
            if {[railed [dict get $f vcn] [dict get $f vcp] $v]} { dict set res $pt railed 1; continue }
            dict set again $pt [list vcn0 [dict get $f vcn] vcp0 [dict get $f vcp]]
        }
    }
    if {[dict size $again]} {
        puts "fclk $fclk MHz: not settled at [join [dict keys $again] {, }]: continuing from the last values"
        set r2 [settlerun $fclk [dict keys $again] $again settle_f[ftag $fclk]_2]
        dict for {pt f} $r2 { dict set f retried 1; dict set res $pt $f }
    }
    save $res core $o(-view) settle_f[ftag $fclk].res
    return $res
}

# A loop railed: vcn or vcp within 20 mV of a rail (0 or VDD): the loop is saturated
proc core_bench::railed {vcn vcp vdd} {
    expr {min($vcn, $vcp) < 0.02 || max($vcn, $vcp) > $vdd - 0.02}
}

# A loop settled: vcn and vcp each moved by less than 2 mV between the last two windows
proc core_bench::settled {drift_vcn drift_vcp} {
    expr {abs($drift_vcn) < 2e-3 && abs($drift_vcp) < 2e-3}
}

proc core_bench::settlerun {fclk pts guess name} {
    variable o
    set T [expr {$o(-start) eq "rails" ? 40e-6 : ($o(-settle) > 0 ? $o(-settle) * 1e-6 : ($o(-short) ? 8e-6 : 16e-6))}]
    set W [expr {$o(-settle) > 0 ? $T / 4 : ($o(-short) ? 2e-6 : 4e-6)}]
    set acdir [file join $env::run core $o(-view) acdeck]
    # one point per ngspice session (-chunk 1): the control sources the filter-only AC deck after
    # the transient, and a later point of the same session would run on that deck, not the core
    # (the full run's later points read vcn 1.4 / vcp 0.4, the AC deck's sources)
    set circ [expr {$o(-loops) eq "tuning" ? [loopscircuit [loopsnetlist $o(-view)] $fclk] : [corecircuit $o(-netlist) $fclk "dc 0"]}]
    set res [ngspice::run -block core -view $o(-view) -name $name -points $pts -jobs $o(-jobs) -chunk 1 \
        -timeout [tmo [expr {$T / 1e-6 * 40 + 120}]] -circuit $circ \
        -control [settlectl $fclk $T $W $acdir $guess $o(-loops)]]
    dict for {pt f} $res {
        if {[dict exists $f __error__]} continue
        lassign [corners::parse $pt] p t v
        if {[dict exists $f i_vdd] && ($o(-loops) ne "tuning" || [dict exists $f i_filter])} {
            # -loops tuning: the tuning block's average current plus the filter's DC current
            set i [expr {-[dict get $f i_vdd] - ($o(-loops) eq "tuning" ? [dict get $f i_filter] : 0)}]
            dict set res $pt p_total [expr {$v * ($i + 1e-6)}]
            set pr 0
            foreach s {vref vbn vbp} vs [list [expr {$v/2}] [expr {$v/2 + $core_bench::vb}] [expr {$v/2 - $core_bench::vb}]] {
                if {[dict exists $f i_$s]} { set pr [expr {$pr - $vs * [dict get $f i_$s]}] }
            }
            dict set res $pt p_refs $pr
        }
        if {[dict exists $f drift_vcn] && [dict exists $f drift_vcp]} {
            dict set res $pt settled [settled [dict get $f drift_vcn] [dict get $f drift_vcp]]
        }
    }
    return $res
}

# Several fclk at once: one tclsh per fclk (ngspice::run is one run at a time), the cores
# shared out; results cached for this invocation. Returns dict fclk -> point -> figures.
proc core_bench::settle {fclks pts} {
    variable o; variable settle_cache
    if {$o(-reuse)} {
        foreach f $fclks {
            set rf [file join $env::run core $o(-view) settle_f[ftag $f].res]
            if {[dict exists $settle_cache $f] || ![file exists $rf]} continue
            set r [ngspice::load $rf]
            if {[llength [lmap pt $pts {expr {[dict exists $r $pt] ? [continue] : $pt}}]] == 0} {
                puts "fclk $f MHz: settled values from $rf (-reuse 1)"
                dict set settle_cache $f $r
            }
        }
    }
    set todo [lmap f $fclks {expr {[dict exists $settle_cache $f] ? [continue] : $f}}]
    acdecks $o(-netlist) $pts [file join $env::run core $o(-view) acdeck]
    if {[llength $todo] == 1} {
        dict set settle_cache [lindex $todo 0] [settle1 [lindex $todo 0] $pts]
    } elseif {[llength $todo] > 1} {
        set n [llength $todo]; set total $o(-jobs)
        set logdir [file join $env::run core $o(-view)]; file mkdir $logdir
        # the children's shared inputs are written here, once, before any child starts
        set lnet [expr {$o(-loops) eq "tuning" ? [loopsnetlist $o(-view)] : ""}]
        variable pending 0
        variable logs
        set i 0
        set chans {}
        foreach f $todo {
            # cores: share out, at most one per point, at least one each
            set j [expr {max(1, min([llength $pts], $total / $n + ($i < $total % $n ? 1 : 0)))}]
            set cmd [list [env::tclsh] $core_bench::script -only settle -fclk $f -set $pts -view $o(-view) -netlist $o(-netlist) \
                -jobs $j -short $o(-short) -start $o(-start) -settle $o(-settle) -loops $o(-loops) -loopsnet $lnet]
            set ch [open "|$cmd 2>@1" r]
            fconfigure $ch -blocking 0
            set logs($ch) ""
            fileevent $ch readable [list core_bench::childread $ch]
            lappend chans $f $ch
            incr pending
            incr i
        }
        puts "settling transients: fclk [join $todo {, }] MHz in [llength $todo] processes (logs run/core/$o(-view)/settle_f*.log)"
        flush stdout
        while {$pending > 0} { vwait ::core_bench::pending }
        foreach {f ch} $chans {
            set fh [open [file join $logdir settle_f[ftag $f].log] w]; puts -nonewline $fh $logs($ch); close $fh
            if {$logs($ch,status) ne ""} {
                puts "settle fclk $f MHz: $logs($ch,status) (log [file join $logdir settle_f[ftag $f].log]):"
                puts [join [lrange [split [string trimright $logs($ch)] \n] end-5 end] \n]
                variable failed 1
            }
            set rf [file join $env::run core $o(-view) settle_f[ftag $f].res]
            dict set settle_cache $f [expr {[file exists $rf] ? [ngspice::load $rf] : {}}]
        }
    }
    set out [dict create]
    foreach f $fclks { dict set out $f [dict get $settle_cache $f] }
    return $out
}

proc core_bench::childread {ch} {
    variable logs; variable pending
    append logs($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set logs($ch,status) ""
    if {[catch {close $ch} err]} { set logs($ch,status) $err }
    incr pending -1
}

# Settled vcn/vcp at 10 MHz per point (or -vc): dict point -> {vcs V vps V}
proc core_bench::vc10 {pts} {
    variable o
    set out [dict create]
    if {[llength $o(-vc)] == 2} {
        foreach pt $pts { dict set out $pt [list vcs [lindex $o(-vc) 0] vps [lindex $o(-vc) 1]] }
        return $out
    }
    set r [dict get [settle 10 $pts] 10]
    foreach pt $pts {
        if {[dict exists $r $pt vcn] && [dict exists $r $pt vcp]} {
            dict set out $pt [list vcs [dict get $r $pt vcn] vps [dict get $r $pt vcp]]
        }
    }
    return $out
}

# Points without values: reported failed (dict point -> {__error__ why}).
proc core_bench::missing {pts vc res} {
    foreach pt $pts {
        if {![dict exists $vc $pt]} { dict set res $pt [dict create __error__ "no settled vcn/vcp (settling transient failed)"] }
    }
    return $res
}

# Linear interpolation of x at y = y0 over points sorted by y; returns {x extrap}.
proc core_bench::interp {pairs y0} {
    set pairs [lsort -real -index 1 $pairs]
    set n [llength $pairs]
    if {$n < 2} { return {nan 1} }
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $pairs $i] xa ya; lassign [lindex $pairs $i+1] xb yb
        if {$y0 >= $ya && $y0 <= $yb} { return [list [expr {$xa + ($xb - $xa) * ($y0 - $ya) / ($yb - $ya)}] 0] }
    }
    if {$y0 < [lindex $pairs 0 1]} { lassign [lindex $pairs 0] xa ya; lassign [lindex $pairs 1] xb yb } else {
        lassign [lindex $pairs end-1] xa ya; lassign [lindex $pairs end] xb yb }
    return [list [expr {$xa + ($xb - $xa) * ($y0 - $ya) / ($yb - $ya)}] 1]
}

# ---------------------------------------------------------------- benches
# The tuning range of one point from its per-fclk figures FIGS (fc_<F>, settled_<F>, vcn_<F>,
# vcp_<F>; FCLKS in MHz; VDD the point's supply): fc_min / fc_max are the cutoffs at the lowest /
# highest fclk whose loops hold: SETTLED (|drift| < 2 mV on vcn and vcp after the retry) and not
# RAILED (neither control within 20 mV of a rail); fcmin_fclk / fcmax_fclk name that fclk, in
# MHz. A loop still drifting, or saturated at a rail, at an end fclk is not tuning the filter
# there: its cutoff is a snapshot of a running or saturated loop, not a tuned one, so the range
# ends at the next fclk in. Returns FIGS with those four added (none when no fclk holds).
proc core_bench::range {figs fclks vdd} {
    set held [lmap f [lsort -real $fclks] {
        set t [ftag $f]
        set ok [expr {[dict exists $figs fc_$t] && [dict exists $figs settled_$t] && [dict get $figs settled_$t]
            && [dict exists $figs vcn_$t] && [dict exists $figs vcp_$t]}]
        expr {$ok && ![railed [dict get $figs vcn_$t] [dict get $figs vcp_$t] $vdd] ? $f : [continue]}
    }]
    if {[llength $held]} {
        foreach k {min max} f [list [lindex $held 0] [lindex $held end]] {
            dict set figs fc_$k [dict get $figs fc_[ftag $f]]
            dict set figs fc${k}_fclk $f
        }
    }
    return $figs
}

proc core_bench::tune {pts} {
    variable o
    set fcl [lsort -real $o(-fclks)]
    set all [settle $fcl $pts]
    set res [dict create]
    foreach pt $pts {
        set pairs {}
        foreach f $fcl {
            set r [dict get $all $f]
            set t [ftag $f]
            if {![dict exists $r $pt]} continue
            set fig [dict get $r $pt]
            if {[dict exists $fig __error__]} { dict set res $pt __error__ "fclk $f MHz: [dict get $fig __error__]"; continue }
            foreach {k n} [list f3db fc_$t gain_pb gain_$t vcn vcn_$t vcp vcp_$t drift_vcn drift_vcn_$t \
                    drift_vcp drift_vcp_$t settled settled_$t retried retried_$t p_total p_total_$t] {
                if {[dict exists $fig $k]} { dict set res $pt $n [dict get $fig $k] }
            }
            # the clock-to-cutoff law from the fclk whose loops hold only (settled, not railed)
            if {[dict exists $fig f3db] && [dict exists $fig settled] && [dict get $fig settled]
                    && ![railed [dict get $fig vcn] [dict get $fig vcp] [lindex [corners::parse $pt] 2]]} {
                lappend pairs [list [expr {$f * 1e6}] [dict get $fig f3db]]
            }
        }
        if {[dict exists $res $pt]} { dict set res $pt [range [dict get $res $pt] $fcl [lindex [corners::parse $pt] 2]] }
        if {[llength $pairs] >= 2} {
            foreach y {1.6e6 2.4e6} t {16 24} {
                lassign [interp $pairs $y] x e
                dict set res $pt fclk_$t $x; dict set res $pt extrap_$t $e
            }
        }
        if {![dict exists $res $pt]} { dict set res $pt __error__ "no settling result" }
    }
    save $res filter $o(-view) tune.res
    puts [format "%-14s %5s %8s %8s %10s %8s %8s %4s" point "fclk" "vcn" "vcp" "f3db MHz" "gain dB" "P mW" ok]
    dict for {pt f} $res {
        foreach fc $fcl {
            set t [ftag $fc]
            # a figure the point did not report prints as "-" (a failed settle must not stop the bench)
            set g {}
            foreach k [list vcn_$t vcp_$t fc_$t gain_$t p_total_$t settled_$t] fmt {%8.4f %8.4f %10.4f %8.3f %8.4f %4s} sc {1 1 1e-6 1 1e3 1} {
                set v [expr {[dict exists $f $k] ? [dict get $f $k] : "-"}]
                if {[string is double -strict $v] && $v == $v} { lappend g [format $fmt [expr {$v*$sc}]] } else { lappend g [format [regsub {\.\d+f} $fmt s] -] }
            }
            puts [format "%-14s %5s %s" $pt $fc [join $g " "]]
        }
        foreach k {fc_min fc_max fclk_16 fclk_24} {
            if {[dict exists $f $k]} { puts [format "   %-8s %.4g MHz%s" $k [expr {[dict get $f $k]/1e6}] \
                [expr {[string match fclk* $k] ? ([dict get $f extrap_[string range $k 5 end]] ? " (extrapolated)" : "") :
                    " (at fclk [dict get $f [string map {_ {}} $k]_fclk] MHz, the [expr {$k eq "fc_min" ? "lowest" : "highest"}] whose loops hold)"}]] }
        }
        if {[dict exists $f __error__]} { puts "   $pt: [dict get $f __error__]" }
    }
    return $res
}

proc core_bench::thd {pts} {
    variable o; variable fin; variable amp; variable amps
    set vc [vc10 $pts]
    set ncyc [expr {$o(-short) ? 1 : 2}]
    set npts [expr {$o(-short) ? 1024 : 2048}]
    set s [sampling $fin $ncyc $npts 10e-6]
    dict with s {}
    puts [format "thd sampling: fin %g Hz, settle %g us discarded, record %d cycles = %g us, npts %d, dt %.6g ns, rectangular window" \
        $fin [expr {$tstart*1e6}] $ncyc [expr {$trec*1e6}] $npts [expr {$dt*1e9}]]
    set typ $corners::typical
    set c [select $vc]
    append c "alter vvcn dc = \$vcs\nalter vvcp dc = \$vps\n"
    # one amplitude: tran, linearize, fft; figures prefixed p
    set one {{a p extra} {
        upvar fin fin dt dt tstop tstop tstart tstart trec trec npts npts
        set b "alter @vin\[sin\] = \[ 0 [expr {$a/2.0}] $fin \]\n"
        append b "tran $dt $tstop $tstart $dt\nlinearize v(out)\n"
        append b [core_bench::fftctl v(out) $fin $trec $npts $p $extra]
    }}
    append c [apply $one [expr {2*$amp}] "" "wrdata %DIR%/%POINT%_spec.txt fm\n"]
    # amplitude sweep at typical only (1.4 Vpp is the run above); not in the short form
    append c "strcmp _ty \$_pt \"$typ\"\nif \$_ty = 0\n"
    foreach a [expr {$o(-short) ? {} : $amps}] {
        if {abs($a - 2*$amp) < 1e-9} continue
        append c [apply $one $a "a[expr {int(round($a * 1000))}]_" ""]
    }
    append c "end\n"
    # stability: no input, a 100 nA x 100 ns current kick into out at 1 us; p-p of out over 15..20 us
    append c "alter @vin\[sin\] = \[ 0 0 $fin \]\nalter @ik\[pulse\] = \[ 0 1e-7 1e-6 1e-8 1e-8 1e-7 1 \]\n"
    append c "tran 10n 20u 0 10n\nmeas tran opp pp v(out) from=15u to=20u\necho @@R osc_pp \$&opp\n"
    set res [ngspice::run -block filter -view $o(-view) -name thd -points [dict keys $vc] -jobs $o(-jobs) -timeout [tmo 600] \
        -circuit "[filtcircuit $o(-netlist) "sin(0 $amp $fin)"]Ik 0 out pulse(0 0 1e-6 1e-8 1e-8 1e-7 1)\n" -control $c]
    set res [missing $pts $vc $res]
    # figure names: thd_a<mVpp> from a<mV>_thd
    set out [dict create]
    dict for {pt f} $res {
        dict for {k v} $f {
            if {[regexp {^a(\d+)_thd$} $k -> mv]} { dict set out $pt thd_a$mv $v } elseif {![regexp {^a\d+_} $k]} { dict set out $pt $k $v }
        }
        if {[dict exists $f osc_pp]} { dict set out $pt stable [expr {[dict get $f osc_pp] < 0.01}] }
        if {$pt eq $typ && [dict exists $f thd]} { dict set out $pt thd_a[expr {int(round(2000*$amp))}] [dict get $f thd] }
        if {[dict exists $vc $pt]} { dict set out $pt vcn [dict get $vc $pt vcs]; dict set out $pt vcp [dict get $vc $pt vps] }
    }
    set dir [file join $env::run filter $o(-view) thd]
    if {[dict exists $out $typ]} {
        set fh [open [file join $dir thd_vs_amp.txt] w]
        puts $fh "# THD (harmonics 2..5) vs input amplitude, $typ, fin $fin Hz, filter with vcn/vcp held\n# mVpp thd_dB"
        foreach a $amps {
            set mv [expr {int(round($a * 1000))}]
            if {[dict exists $out $typ thd_a$mv]} { puts $fh "$mv [dict get $out $typ thd_a$mv]" }
        }
        close $fh
    }
    # the core with the loops running, at the CI points of the run's set (typical and the two
    # extremes: a 30 us run of the whole core per point, too long for all 45)
    set svc [dict filter $vc script {pt -} { expr {$pt in [corners::set_of ci]} }]
    if {[dict size $svc]} {
        dict for {pt f} [spur $svc] { dict for {k v} $f { dict set out $pt $k $v } }
    }
    save $out filter $o(-view) thd.res
    dict for {pt f} $out {
        if {[dict exists $f __error__]} { puts [format "%-14s FAILED: %s" $pt [dict get $f __error__]]; continue }
        set g {}
        foreach k {thd hd2 hd3 hd4 hd5 out_amp leak_db coherent osc_pp stable thd_loop loop_leak_db spur_dbc} {
            if {[dict exists $f $k]} { lappend g "$k=[format %.4g [dict get $f $k]]" }
        }
        puts [format "%-14s %s" $pt [join $g "  "]]
        set g {}
        foreach a $amps { set mv [expr {int(round($a*1000))}]; if {[dict exists $f thd_a$mv]} { lappend g "$mv:[format %.2f [dict get $f thd_a$mv]]" } }
        if {[llength $g]} { puts "   THD (dB) vs mVpp: [join $g {  }]" }
    }
    return $out
}

# The core with the loops running at 10 MHz, sine input, at every point of VC (dict point ->
# {vcs V vps V}, the settled values it starts from): thd_loop, spur at fclk.
# Writes run/tuning/<view>/spur.res; returns dict pt -> {thd_loop spur_dbc ...}.
proc core_bench::spur {vc} {
    variable o
    if {$o(-nospur)} { return [dict create] }
    variable o; variable fin; variable amp
    set fclk 10
    set ncyc [expr {$o(-short) ? 1 : 2}]
    set npts [expr {$o(-short) ? 2048 : 8192}]
    set s [sampling $fin $ncyc $npts [expr {$o(-short) ? 2e-6 : 10e-6}]]
    dict with s {}
    set bclk [expr {int(round($fclk * 1e6 * $trec))}]
    set bw [expr {int(round(3 * $fin * $trec))}]
    puts [format "spur sampling: fclk %g MHz (bin %d), fin %g Hz, settle %g us, record %g us, npts %d, dt %.6g ns" \
        $fclk $bclk $fin [expr {$tstart*1e6}] [expr {$trec*1e6}] $npts [expr {$dt*1e9}]]
    set c "[select $vc]alterparam vcn0 = \$vcs\nalterparam vcp0 = \$vps\nreset\noption temp=%TEMP%\n"
    append c "save v(out) v(vcn) v(vcp)\ntran $dt $tstop $tstart $dt\n"
    append c "meas tran mvcn avg v(vcn)\nmeas tran mvcp avg v(vcp)\necho @@R vcn_loop \$&mvcn\necho @@R vcp_loop \$&mvcp\n"
    append c "linearize v(out)\n"
    set extra "let sp = db(fm\[$bclk\]/h1)\necho @@R spur_dbc \$&sp\n"
    append extra "let sw = fm\[[expr {$bclk - $bw}],[expr {$bclk + $bw}]\]\nlet spm = db(vecmax(sw)/h1)\necho @@R spur_max_dbc \$&spm\n"
    append extra "wrdata %DIR%/%POINT%_spec.txt fm\n"
    append c [fftctl v(out) $fin $trec $npts loop_ $extra]
    # one point per ngspice session (-chunk 1): each point's .ic comes from its own alterparam
    set res [ngspice::run -block tuning -view $o(-view) -name spur -points [dict keys $vc] -jobs $o(-jobs) -chunk 1 \
        -timeout [tmo 1200] -circuit [corecircuit $o(-netlist) $fclk "sin(0 $amp $fin)"] -control $c]
    set out [dict create]
    dict for {pt f} $res {
        if {[dict exists $f loop_thd]} { dict set f thd_loop [dict get $f loop_thd] }
        dict set f vcn_set [dict get $vc $pt vcs]; dict set f vcp_set [dict get $vc $pt vps]
        dict set res $pt $f
        foreach k {thd_loop loop_leak_db spur_dbc spur_max_dbc} { if {[dict exists $f $k]} { dict set out $pt $k [dict get $f $k] } }
    }
    save $res tuning $o(-view) spur.res
    return $out
}

proc core_bench::cm {pts} {
    variable o; variable cms
    set vc [vc10 $pts]
    set c "[select $vc]alter vvcn dc = \$vcs\nalter vvcp dc = \$vps\n"
    foreach cmv $cms {
        set mv [expr {int(round($cmv * 1000))}]
        append c "let off = $cmv - %VDD%/2\nalter vin dc = \$&off\n"
        append c "ac dec 50 1e3 2e7\nlet hdb = db(v(out))\nmeas ac gpb find hdb at=1e5\n"
        append c "let g3 = gpb - 3\nmeas ac f3 when hdb=\$&g3 fall=1\n"
        append c "echo @@R gain_cm$mv \$&gpb\necho @@R f3db_cm$mv \$&f3\n"
    }
    append c "alter vin dc = 0\nac dec 50 1e3 2e7\nlet hdb = db(v(out))\nmeas ac gpb find hdb at=1e5\n"
    append c "let g3 = gpb - 3\nmeas ac f3 when hdb=\$&g3 fall=1\necho @@R gain_vref \$&gpb\necho @@R f3db_vref \$&f3\n"
    set res [ngspice::run -block filter -view $o(-view) -name cm -points [dict keys $vc] -jobs $o(-jobs) -timeout [tmo 120] \
        -circuit [filtcircuit $o(-netlist) "dc 0 ac 1"] -control $c]
    set res [missing $pts $vc $res]
    dict for {pt f} $res {
        set g {}; set fs {}
        foreach cmv $cms {
            set mv [expr {int(round($cmv * 1000))}]
            if {[dict exists $f gain_cm$mv]} { lappend g [dict get $f gain_cm$mv] }
            if {[dict exists $f f3db_cm$mv]} { lappend fs [dict get $f f3db_cm$mv] }
        }
        if {[llength $g] == [llength $cms]} {
            dict set res $pt dgain [expr {[tcl::mathfunc::max {*}$g] - [tcl::mathfunc::min {*}$g]}]
        }
        if {[llength $fs] == [llength $cms] && [dict exists $f f3db_vref]} {
            dict set res $pt df3db_pct [expr {100.0 * ([tcl::mathfunc::max {*}$fs] - [tcl::mathfunc::min {*}$fs]) / [dict get $f f3db_vref]}]
        }
    }
    save $res filter $o(-view) cm.res
    dict for {pt f} $res {
        if {[dict exists $f __error__]} { puts [format "%-14s FAILED: %s" $pt [dict get $f __error__]]; continue }
        set g {}
        foreach cmv $cms {
            set mv [expr {int(round($cmv * 1000))}]
            lappend g [format "%.2fV: %s dB %s MHz" $cmv [expr {[dict exists $f gain_cm$mv] ? [format %.3f [dict get $f gain_cm$mv]] : "-"}] \
                [expr {[dict exists $f f3db_cm$mv] ? [format %.3f [expr {[dict get $f f3db_cm$mv]/1e6}]] : "-"}]]
        }
        puts [format "%-14s %s" $pt [join $g " | "]]
        puts [format "%-14s dgain %s dB  df3db %s %%" "" [expr {[dict exists $f dgain] ? [format %.3f [dict get $f dgain]] : "-"}] \
            [expr {[dict exists $f df3db_pct] ? [format %.2f [dict get $f df3db_pct]] : "-"}]]
    }
    return $res
}

proc core_bench::noise {pts} {
    variable o
    set vc [vc10 $pts]
    set ppd [expr {$o(-short) ? 20 : 50}]
    set c "[select $vc]alter vvcn dc = \$vcs\nalter vvcp dc = \$vps\n"
    append c "ac dec 50 1e3 2e7\nlet hdb = db(v(out))\nmeas ac gpb find hdb at=1e5\n"
    append c "let g3 = gpb - 3\nmeas ac f3 when hdb=\$&g3 fall=1\necho @@R gain_pb \$&gpb\necho @@R f3db \$&f3\n"
    append c "set f3s = \"\$&f3\"\nnoise v(out) vin dec $ppd 1e3 \$f3s\n"
    append c "let vn = onoise_total\necho @@R noise_vrms \$&vn\n"
    set res [ngspice::run -block filter -view $o(-view) -name noise -points [dict keys $vc] -jobs $o(-jobs) -timeout [tmo 120] \
        -circuit [filtcircuit $o(-netlist) "dc 0 ac 1"] -control $c]
    set res [missing $pts $vc $res]
    set hf [file join $env::run filter hand noise.res]
    set hand [expr {[file exists $hf] ? [dict get [ngspice::load $hf] hand] : {}}]
    dict for {pt f} $res {
        if {[dict exists $f noise_vrms] && [dict exists $f gain_pb]} {
            set vs [expr {1.4 * pow(10, [dict get $f gain_pb] / 20.0) / (2 * sqrt(2))}]
            dict set res $pt signal_vrms $vs
            dict set res $pt dr_db [expr {20 * log10($vs / [dict get $f noise_vrms])}]
        }
        foreach {k n} {dr_db hand_dr_db noise_pb_vrms hand_noise_vrms} {
            if {[dict exists $hand $k]} { dict set res $pt $n [dict get $hand $k] }
        }
    }
    save $res filter $o(-view) noise.res
    dict for {pt f} $res {
        if {[dict exists $f __error__]} { puts [format "%-14s FAILED: %s" $pt [dict get $f __error__]]; continue }
        set sim [expr {[dict exists $f dr_db] ? [format "noise %.1f uVrms (1 kHz..%.3g MHz), DR %.2f dB" \
            [expr {[dict get $f noise_vrms]*1e6}] [expr {[dict get $f f3db]/1e6}] [dict get $f dr_db]] : "no figure"}]
        set hd [expr {[dict exists $f hand_dr_db] ? [format "hand: %.1f uVrms (white OTA noise, 0..fc), DR %.2f dB" \
            [expr {[dict get $f hand_noise_vrms]*1e6}] [dict get $f hand_dr_db]] : "hand: run/filter/hand/noise.res missing"}]
        puts [format "%-14s sim: %s | %s" $pt $sim $hd]
    }
    return $res
}

proc core_bench::power {pts} {
    variable o
    set r [dict get [settle 10 $pts] 10]
    set res [dict create]
    foreach pt $pts {
        if {![dict exists $r $pt p_total]} {
            dict set res $pt __error__ [expr {[dict exists $r $pt __error__] ? [dict get $r $pt __error__] : "no supply current"}]
            continue
        }
        foreach k {p_total p_refs i_vdd i_vref i_vbn i_vbp settled vcn vcp} {
            if {[dict exists $r $pt $k]} { dict set res $pt $k [dict get $r $pt $k] }
        }
        dict set res $pt fclk 10e6
    }
    save $res tuning $o(-view) power.res
    puts "power: vdd (I(vdd) + 1 uA ibias) averaged over the last [expr {$o(-settle) > 0 ? $o(-settle) / 4.0 : ($o(-short) ? 2 : 4)}] us of the 10 MHz settling transient (clock running, in = vref)"
    dict for {pt f} $res {
        if {[dict exists $f __error__]} { puts [format "%-14s FAILED: %s" $pt [dict get $f __error__]]; continue }
        puts [format "%-14s p_total %.4f mW (I(vdd) %.2f uA)   references (not counted): %.2f uW  settled %s" $pt \
            [expr {[dict get $f p_total]*1e3}] [expr {-[dict get $f i_vdd]*1e6}] [expr {[dict get $f p_refs]*1e6}] [dict get $f settled]]
    }
    return $res
}

proc core_bench::main {argv} {
    variable o
    array set o [list -set typ -view sch -only {tune thd cm noise power} -fclks {6 8 10 12 15} -short 0 \
        -vc {} -nospur 0 -reuse 0 -start guess -jobs [env::ncores] -netlist "" -fclk 10 -settle 0 -loops core \
        -loopsnet ""]
    array set o [env::opts [array get o] $argv]
    if {$o(-netlist) eq ""} { set o(-netlist) [viewnetlist $o(-view)] }
    set o(-netlist) [file normalize $o(-netlist)]
    set pts [corners::set_of $o(-set)]
    if {$o(-only) eq "settle"} { settle1 $o(-fclk) $pts; return }
    set tall [env::now]
    foreach b $o(-only) {
        if {$b ni {tune thd cm noise power}} { puts stderr "core/bench.tcl: unknown bench $b"; exit 2 }
        set t0 [env::now]
        puts "== core bench $b ([llength $pts] point(s))"; flush stdout
        $b $pts
        puts [format "== core bench %s: %.1f s" $b [expr {([env::now] - $t0) / 1000.0}]]; flush stdout
    }
    puts [format "core benches: %.1f s wall" [expr {([env::now] - $tall) / 1000.0}]]
    # a settle child that crashed leaves its fclk without figures: the run fails, not only the rows
    variable failed
    if {$failed} { puts "core/bench.tcl: a settling process failed (above)"; exit 1 }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { core_bench::main $argv }
