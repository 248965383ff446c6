# r2r OTA bench (schematic or extracted view), one ngspice session per job. The DUT is
#   .subckt r2r v1 v2 out vt ib vdd vss   (pins connected by name, order from the .subckt line)
# with Iout = Gm (v1 - v2) flowing INTO the external node at out (io = i(vout) below), vt the
# tuning voltage and 1 uA driven from vdd into ib. At every point:
#  1. vt: the tuning voltage where the chord Gm over v1 - v2 = -0.1..+0.1 V at CM = vdd/2
#     (out held at vdd/2) equals the target (gm_target); vt swept 0..vdd in 2 mV (DC), `meas
#     when` (the first crossing; Gm may rise or fall with vt). tune_lo/tune_hi: the lower/higher
#     of the chord Gm at vt = 0.1 V and vt = vdd - 0.1 V, over the target. Everything below at
#     vt (when no vt reaches the target, the point reports tune_lo/tune_hi only). The chord Gm
#     over the vt sweep -> %DIR%/%POINT%_tune.txt (Gm vs the tuning control, for the datasheet).
#  2. eps: DC differential sweeps at input CMs 0.2..1.6 V: gm_cm<i> = Gm(0), eps_cm<i> (in %)
#     exactly as ota/bench.tcl (thesis eq. 2.33, 0.02 V <= |Vin| <= min(0.7, 2 CM, 2 (1.71 - CM)),
#     5 mV steps), io and eps -> %DIR%/%POINT%_vi_cm<i>.txt; gm = Gm(0) at CM 0.9 V.
#     hold: one input held at CM, the other swept 0..vdd (5 mV), CM 0.2, 0.9, 1.6 (<i> their
#     index in cms: 0, 4, 8): %DIR%/%POINT%_hold1_cm<i>.txt (v2 held, scale = v1) and
#     _hold2_cm<i>.txt (v1 held, scale = v2), column io; no figure.
#  3. small: at CM vdd/2, vd 0, out at vdd/2: iq = -I(Vdd) (the 1 uA into ib included), yout
#     (|Y| at out, 1 kHz), cout, cin, cx (1 MHz) and phase_24 (excess phase of Iout/vd at
#     2.4 MHz against 1 kHz, degrees, lag > 0) as ota/bench.tcl; offset: v1 - v2 where Iout = 0
#     (DC sweep of vd over +-0.3 V in 5 mV). swing: out_lo/out_hi, the output range over which the chord
#     Gm (vd +-0.1 V) stays within 2 % of its value at out = VDD/2 (Vout swept in 20 mV; the
#     ratio -> %DIR%/%POINT%_swing.txt).
#  4. thd: the OTA as a lossy integrator: v2 tied to out (1 ohm), C from out to ground, C =
#     target/(2 pi 2 MHz) (ideal), v1 = vdd/2 + 0.7 sin(2 pi 100 kHz t); fixed-step transient,
#     2 cycles discarded, 1 cycle recorded (1024 points, coherent, rectangular window): thd =
#     10 log10(sum of harmonics 2..9 power / fundamental power) (dB); hd2, hd3 (dBc).
# The out hold, the v2 tie and the C are switched by resistors (1 ohm on, 1e12 ohm off; proc
# circuit), so one deck and one device (the same Monte Carlo draws) serve every part.
# finish: eps_worst (max over CMs), gm_rout = gm/yout, gmcm_dev = max |gm_cm<i>/gm - 1| (both
# over CMs only when every CM reported); power (W, PVT points) = n_ota_power (r2r/hand.tcl: the
# ladder's 7 OTAs + 1 replica) x iq x the point's VDD + the tuning loop's share at that point
# from the hand analysis (run/r2r/hand/loop.res, p_loop); no power figure when iq or the share
# is missing or not a finite number.
# Usage: tclsh r2r/bench.tcl ?-set typ|ci|full? ?-seeds N? ?-view sch|pex?
#          ?-netlist FILE (default, view sch only: the xschem netlist of r2r/r2r.sch)?
#          ?-only {eps hold small swing thd}? (parts at the PVT points; default all)
#          ?-mconly {eps small}? (parts at the Monte Carlo seeds: the rows checked over seeds)
#   (part 1, the vt search, always runs: the others need vt)
source [file join [file dirname [file normalize [info script]]] .. lib ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib xschem.tcl]

namespace eval r2r_bench {
    variable cms {0.2 0.4 0.6 0.8 0.9 1.0 1.2 1.4 1.6}
    variable holdcms {0.2 0.9 1.6}
    variable vdmax 0.7
    variable vddmin 1.71
    variable chord 0.1
    variable fin 1e5
    variable fpole 2e6
    variable amp 0.7
    variable npts 1024
    variable parts {eps hold small swing thd}
    # eps sweep step (V): 10 mV (the thesis OTA's bench takes 5 mV; eps and Gm(0) move by < 0.01 %
    # point here, and each DC point of this OTA costs ~50 ms)
    variable epsstep 0.01
    variable pins {v1 v2 out vt ib vdd vss}
}

# The Gm target (S): run/r2r/hand/hand.res figure gm when it exists and is a positive number
# below 1 S, else 10 uS. Returns {value source}.
proc r2r_bench::target {} {
    if {![catch {ngspice::hand r2r gm} g] && ![catch {expr {$g > 0 && $g < 1}} ok] && $ok} {
        return [list [expr {double($g)}] "run/r2r/hand/hand.res"]
    }
    return [list 10e-6 "fallback ([string range $g 0 80])"]
}
proc r2r_bench::gm_target {} { return [lindex [target] 0] }

# The DUT instance; the pins come from the .subckt line (with + continuation lines), by name.
proc r2r_bench::instance {netlist} {
    variable pins
    set f [open $netlist r]; set txt [read $f]; close $f
    if {![regexp -nocase -line {^\.subckt\s+r2r\s+([^\n]*(?:\n\+[^\n]*)*)} $txt -> p]} { error "no .subckt r2r in $netlist" }
    regsub -nocase {\mparams:.*} [string tolower [string map {"\n+" " "} $p]] "" p
    set p [lmap x [split $p] { expr {$x eq "" || [string match *=* $x] ? [continue] : $x} }]
    foreach x $pins { if {$x ni $p} { error "$netlist: .subckt r2r has no pin $x (pins: $p)" } }
    return "Xdut [lmap x $p { expr {$x eq "vss" ? 0 : $x} }] r2r"
}

# v1 = cm + d/2 + s1, v2 = cm - d/2 + s2 (s1, s2: the hold sweeps; s1 carries the THD sine).
# Switches (alter): Rsw (out held by Vout through it), Rb2 (B2 drives v2), Rtie (v2 to out),
# Rc (C to ground): 1 / 1 / 1e12 / 1e12 ohm normally, 1e12 / 1e12 / 1 / 1 in the THD part.
proc r2r_bench::circuit {netlist} {
    variable fin; variable fpole
    set c [expr {[gm_target] / (2 * acos(-1) * $fpole)}]
    return ".include $netlist
Vdd vdd 0 {vdd}
Iib vdd ib 1u
Vvt vt 0 {vdd/2}
Vout oh 0 {vdd/2}
Rsw out oh 1
Cint out cn $c
Rc cn 0 1e12
Vcm cm 0 {vdd/2}
Vd d 0 0
Vs1 s1 0 dc 0 sin(0 0 $fin)
Vs2 s2 0 0
B1 v1 0 V=v(cm)+v(d)/2+v(s1)
B2 v2b 0 V=v(cm)-v(d)/2+v(s2)
Rb2 v2b v2 1
Rtie v2 out 1e12
[instance $netlist]
[warmstart]"
}

# DC sweeps warm-started (../shared/notes/toolchain.md, "DC sweeps in hsa mode start every point
# cold"): under the kit's `set ngbehavior=hsa` ngspice 45 solves every point of a `dc` sweep
# from the junction initial guess, which on this OTA means gmin stepping, ~350 Newton
# iterations, at every point. One inert event-driven instance makes ngspice take its XSPICE
# sweep branch, which starts each point from the previous solution. This relies on how ngspice
# picks its sweep algorithm, not on a documented option. The tight tolerances make warm and
# cold points land on the same solution: tests/cases/r2r_warm_test.tcl compares the two at
# typical; at 84f0d8c `tclsh r2r/bench.tcl -set full -seeds 30` gave the 645 every-point figures
# of r2r/DATASHEET.md (cold run, 74238e3) within 4.3e-4 relative (their 4-digit rounding), no
# verdict changed, in 440 s + 153 s on 2 jobs.
proc r2r_bench::warmstart {} {
    return "a_evtwarm \[0\] \[evtwarm_d\] evtwarm_adc
.model evtwarm_adc adc_bridge(in_low=0.5 in_high=0.6)
.option reltol=1e-6 abstol=1e-15
"
}

proc r2r_bench::control {{only all}} {
    variable cms; variable holdcms; variable vdmax; variable vddmin; variable chord; variable parts; variable epsstep
    variable fin; variable amp; variable npts
    if {$only eq "all"} { set only $parts }
    set g [gm_target]
    # 1. vt: chord Gm over vd = -chord..+chord as a vector over the vt sweep
    set c "* 1. vt for Gm = $g\nlet x = %VDD%/2\nalter vcm dc = x\n"
    # coarse: vt over 0..vdd in 20 mV (the tuning curve, tune_lo/hi, the bracket), then fine:
    # 1 mV over +-30 mV around the coarse crossing (ngspice DC points cost ~50 ms here: each
    # needs gmin stepping, so the sweeps are kept short)
    foreach k {lo hi} s {-1 1} {
        append c "alter vd dc = [expr {$s * $chord}]\ndc vvt 0 %VDD% 0.02\nlet i$k = i(vout)\nset p$k = \$curplot\n"
    }
    append c "let gmv = (ihi - {\$plo}.ilo)/[expr {2 * $chord}]\nlet vt_t = -1\nmeas dc vt_t when gmv=$g\n"
    append c "wrdata %DIR%/%POINT%_tune.txt gmv\n"
    append c "let vhi = %VDD% - 0.1\nmeas dc ga find gmv at=0.1\nmeas dc gb find gmv at=\$&vhi\n"
    append c "let tlo = ((ga lt gb)*ga + (ga ge gb)*gb)/$g\nlet thi = ((ga lt gb)*gb + (ga ge gb)*ga)/$g\n"
    append c "echo @@R tune_lo \$&tlo\necho @@R tune_hi \$&thi\nalter vd dc = 0\n"
    append c "if vt_t ge 0\nlet vfa = vt_t - 0.03\nlet vfb = vt_t + 0.03\nset sfa = \"\$&vfa\"\nset sfb = \"\$&vfb\"\n"
    foreach k {lo hi} s {-1 1} {
        append c "alter vd dc = [expr {$s * $chord}]\ndc vvt \$sfa \$sfb 0.001\nlet j$k = i(vout)\nset q$k = \$curplot\n"
    }
    append c "let gmf = (jhi - {\$qlo}.jlo)/[expr {2 * $chord}]\nmeas dc vt_t when gmf=$g\nalter vd dc = 0\n"
    append c "echo @@R vt \$&vt_t\nalter vvt dc = vt_t\n"
    # 2. eps at each input CM (as ota/bench.tcl, with io = i(vout))
    if {"eps" in $only} {
        set i 0
        foreach cm $cms {
            set lim [expr {min($vdmax, 2*$cm, 2*($vddmin - $cm))}]
            append c "op\nalter vcm dc = $cm\ndc vd -$lim $lim $epsstep\n"
            append c "let io = i(vout)\nlet gd = deriv(io)\nlet vv = v(d)\n"
            append c "meas dc gm0 find gd at=0\nmeas dc io0 find io at=0\n"
            append c "let den = gm0*vv + (abs(vv) lt 0.015)\nlet msk = (abs(vv) ge 0.02)\n"
            append c "let eps = 100*abs((io - io0 - gm0*vv)/den)*msk\n"
            append c "let e$i = vecmax(eps)\necho @@R eps_cm$i \$&e$i\necho @@R gm_cm$i \$&gm0\n"
            append c "wrdata %DIR%/%POINT%_vi_cm$i.txt io eps\n"
            if {$cm == 0.9} { append c "echo @@R gm \$&gm0\n" }
            incr i
        }
    }
    # one input held at CM, the other swept rail to rail (files only)
    if {"hold" in $only} {
        append c "alter vcm dc = 0\nalter vd dc = 0\n"
        foreach cm $holdcms {
            set i [lsearch -real $cms $cm]
            foreach {n held swept} {1 vs2 vs1 2 vs1 vs2} {
                append c "alter $held dc = $cm\ndc $swept 0 %VDD% 0.005\nlet io = i(vout)\n"
                append c "wrdata %DIR%/%POINT%_hold${n}_cm$i.txt io\nalter $held dc = 0\n"
            }
        }
    }
    # 3. supply current, output admittance, pin capacitances, phase (as ota/bench.tcl), offset
    if {"small" in $only} {
        append c "op\nlet x = %VDD%/2\nalter vcm dc = x\nalter vd dc = 0\nop\nlet iq = -i(vdd)\necho @@R iq \$&iq\n"
        append c "alter vout ac = 1\nac dec 10 1e3 1e8\nlet yo = mag(i(vout))\nmeas ac yout find yo at=1e3\necho @@R yout \$&yout\n"
        append c "let co = abs(imag(i(vout)))/(2*pi*frequency)\nmeas ac cout find co at=1e6\necho @@R cout \$&cout\n"
        append c "alter vout ac = 0\nalter vcm ac = 1\nac dec 10 1e5 1e7\n"
        append c "let ci = abs(imag(b1#branch))/(2*pi*frequency)\nmeas ac cin find ci at=1e6\necho @@R cin \$&cin\n"
        append c "ac lin 1 1e6 1e6\nlet icx = imag(b1#branch)\nset icx = \$&icx\nalter vcm ac = 0\nalter vd ac = 1\n"
        append c "ac lin 1 1e6 1e6\nlet cx = (\$icx - 2*imag(b1#branch))/2/(2*pi*1e6)\necho @@R cx \$&cx\nalter vd ac = 0\n"
        append c "alter vd ac = 1\nac dec 20 1e3 1e8\nlet ph = 180/pi*cph(i(vout))\n"
        append c "meas ac ph0 find ph at=1e3\nmeas ac ph24 find ph at=2.4e6\nlet exph = ph0 - ph24\n"
        append c "echo @@R phase_24 \$&exph\nalter vd ac = 0\n"
        append c "dc vd -0.3 0.3 0.005\nlet io = i(vout)\nmeas dc vos when io=0\necho @@R offset \$&vos\n"
    }
    # output swing (part swing)
    if {"swing" in $only} {
        # the chord Gm over vd = +-0.1 V against the output voltage (Vout swept,
        # 20 mV); out_lo/out_hi: where it falls 2 % below its value at VDD/2
        append c "let x = %VDD%/2\nalter vcm dc = x\nalter vd dc = 0.1\ndc vout 0 %VDD% 0.02\nlet ia = i(vout)\nset pa = \$curplot\n"
        append c "alter vd dc = -0.1\ndc vout 0 %VDD% 0.02\nlet gmo = ({\$pa}.ia - i(vout))/0.2\nalter vd dc = 0\n"
        append c "let vmid = %VDD%/2\nmeas dc gmid find gmo at=\$&vmid\nlet rel = gmo/gmid\n"
        append c "meas dc olo when rel=0.98 rise=1\nmeas dc ohi when rel=0.98 fall=last\n"
        append c "echo @@R out_lo \$&olo\necho @@R out_hi \$&ohi\nwrdata %DIR%/%POINT%_swing.txt rel\n"
    }
    # 4. THD of the lossy integrator (switches flipped, then put back)
    if {"thd" in $only} {
        set s [sampling $fin 1 $npts 2]
        dict with s {}
        append c "let x = %VDD%/2\nalter vcm dc = x\nalter vd dc = 0\nalter vs1 dc = 0\nalter vs2 dc = 0\n"
        append c "alter rsw = 1e12\nalter rb2 = 1e12\nalter rtie = 1\nalter rc = 1\nalter @vs1\[sin\] = \[ 0 $amp $fin \]\n"
        append c "tran $dt $tstop $tstart $dt\nlinearize v(out)\n[fftthd v(out) 1 9]"
        append c "alter rsw = 1\nalter rb2 = 1\nalter rtie = 1e12\nalter rc = 1e12\nalter @vs1\[sin\] = \[ 0 0 $fin \]\n"
    }
    append c "end\n"
    return $c
}

# Coherent sampling: NCYC cycles of FSIG after SETTLE cycles, NPTS samples tstart ..
# tstart + (npts-1) dt (as core/bench.tcl's sampling): tran dt tstop tstart dt, then linearize.
proc r2r_bench::sampling {fsig ncyc npts settle} {
    set dt [expr {double($ncyc) / $fsig / $npts}]
    set tstart [expr {double($settle) / $fsig}]
    return [dict create dt $dt tstart $tstart tstop [expr {$tstart + ($npts - 1) * $dt}]]
}

# fft of VEC (current plot, linearized, coherent, NCYC cycles): thd over harmonics 2..KMAX (dB),
# hd2, hd3 (dBc); core/bench.tcl's fftctl stops at the 5th harmonic, hence this short proc.
proc r2r_bench::fftthd {vec ncyc kmax} {
    set c "set specwindow=none\nfft $vec\nlet fm = mag($vec)\nlet h1 = fm\[$ncyc\]\nlet hs = 0\n"
    for {set k 2} {$k <= $kmax} {incr k} { append c "let hs = hs + fm\[[expr {$k * $ncyc}]\]^2\n" }
    append c "let thdv = 10*log10(hs/h1^2)\necho @@R thd \$&thdv\n"
    foreach k {2 3} { append c "let hd$k = db(fm\[[expr {$k * $ncyc}]\]/h1)\necho @@R hd$k \$&hd$k\n" }
    return $c
}

# The hand analysis's per-point loop share and OTA count for the power figure: {n loopdict},
# {} when either is missing.
proc r2r_bench::powerhand {} {
    set lf [file join $env::run r2r hand loop.res]
    if {![file exists $lf] || [catch {ngspice::hand r2r n_ota_power} n]} { return {} }
    return [list $n [ngspice::load $lf]]
}

# Post-process: worst eps and Gm deviation over the CMs, Gm*Rout, power.
proc r2r_bench::finish {res} {
    variable cms
    lassign [powerhand] nota loop
    dict for {pt f} $res {
        if {![dict exists $f __error__] && ![catch {corners::parse $pt} pvt] && $nota ne ""
                && [dict exists $f iq] && [dict exists $loop $pt p_loop]} {
            set iq [dict get $f iq]; set pl [dict get $loop $pt p_loop]
            if {[string is double -strict $iq] && $iq == $iq && abs($iq) < Inf && [string is double -strict $pl] && $pl == $pl && abs($pl) < Inf} {
                dict set res $pt power [expr {$nota * $iq * [lindex $pvt 2] + $pl}]
            }
        }
        if {[dict exists $f __error__]} continue
        set e {}; set d {}
        for {set i 0} {$i < [llength $cms]} {incr i} {
            if {[dict exists $f eps_cm$i]} { lappend e [dict get $f eps_cm$i] }
            if {[dict exists $f gm_cm$i] && [dict exists $f gm]} { lappend d [expr {abs([dict get $f gm_cm$i] / [dict get $f gm] - 1)}] }
        }
        if {[llength $e] == [llength $cms]} { dict set res $pt eps_worst [tcl::mathfunc::max {*}$e] }
        if {[llength $d] == [llength $cms]} { dict set res $pt gmcm_dev [tcl::mathfunc::max {*}$d] }
        if {[dict exists $f gm] && [dict exists $f yout]} {
            dict set res $pt gm_rout [expr {[dict get $f gm] / [dict get $f yout]}]
        }
    }
    return $res
}

proc r2r_bench::main {argv} {
    variable parts
    array set o [env::opts [list -set ci -seeds 0 -view sch -netlist "" -only $parts -mconly {eps small}] $argv]
    foreach p [concat $o(-only) $o(-mconly)] { if {$p ni $parts} { puts stderr "r2r/bench.tcl: unknown part $p (want $parts)"; exit 2 } }
    if {$o(-netlist) eq "" && $o(-view) ne "sch"} { puts stderr "r2r/bench.tcl: -view $o(-view) needs -netlist FILE"; exit 2 }
    if {$o(-netlist) eq ""} {
        set sch [file join $env::root r2r r2r.sch]
        if {![file exists $sch]} { puts stderr "r2r/bench.tcl: no $sch yet: give -netlist FILE"; exit 2 }
        set o(-netlist) [xschem::netlist $sch [file join $env::run netlist sub] sub]
    }
    set o(-netlist) [file normalize $o(-netlist)]
    lassign [target] g src
    puts [format "r2r bench: Gm target %.4g S (%s), integrator C %.4g F, parts: vt %s" $g $src \
        [expr {$g / (2 * acos(-1) * $r2r_bench::fpole)}] $o(-only)]
    set file [file join $env::run r2r $o(-view) r2r.res]
    set args [list -block r2r -view $o(-view) -circuit [circuit $o(-netlist)] -control [control $o(-only)]]
    set res [finish [ngspice::run {*}$args -name r2r -points [corners::set_of $o(-set)]]]
    ngspice::save $res $file
    if {$o(-seeds) > 0} {
        set s {}; for {set k 1} {$k <= $o(-seeds)} {incr k} { lappend s $k }
        set mcargs [list -block r2r -view $o(-view) -circuit [circuit $o(-netlist)] -control [control $o(-mconly)]]
        set mc [finish [ngspice::run {*}$mcargs -name r2r_mc -points [corners::set_of typ] -seeds $s]]
        # one results file per bench: PVT points and seeds side by side for the checker
        set res [dict merge $res $mc]
        file delete [file join $env::run r2r $o(-view) r2r_mc.res]
        stamp::merge [file join $env::run r2r $o(-view) r2r.stamp] [file join $env::run r2r $o(-view) r2r_mc.stamp]
    }
    ngspice::save $res $file
    if {[powerhand] eq ""} { puts "r2r bench: no run/r2r/hand/loop.res or n_ota_power (run r2r/hand.tcl first): no power figure" }
    set keys {vt tune_lo tune_hi gm eps_worst gmcm_dev iq gm_rout phase_24 offset thd power}
    puts [format "%-16s %s" point [join [lmap k $keys { format %10s $k }] ""]]
    dict for {pt f} $res {
        puts [format "%-16s %s" $pt [join [lmap k $keys { format %10s [expr {[dict exists $f $k] ? [format %.4g [dict get $f $k]] : "-"}] }] ""]]
        if {[dict exists $f __error__]} { puts "   $pt: [dict get $f __error__]" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { r2r_bench::main $argv }
