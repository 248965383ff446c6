# Tuning-loop bench (schematic view): transient start-up of tuning/tuning.sch.
#   clk: one square wave at fclk (1 ns edges); vref = vdd/2; vbn = vref + Vb (tuning/hand.tcl);
#   vbp = vref - Vb; ibias 1 uA into the bias diode; vdd. Start (.ic): Vcn and its
#   integrator output at 0 V, Vcp and its integrator output at vdd (the rails where each Gm is
#   off), both virtual grounds at vref. tran to -tstop (40 us) with a 5 ns maximum step.
#   After the transient a monitor deck (run/tuning/<view>/<name>_mon/<point>.cir) is sourced:
#   two copies of the OTA with the replicas' drive, Vcn/Vcp from sources set to the final
#   values, output held at vref: GmN = I(v2 = vref + Vb)/Vb, GmP = -I(v2 = vref - Vb)/Vb.
# Figures (echo @@R): vcn_final vcp_final (mean over the last 5 us), ripple_vcn ripple_vcp
#   (p-p, last 5 us), t_settle (from t = 0, the last time either control voltage is outside
#   1 % of its final value), t_settle_vcn t_settle_vcp, gm_n gm_p (monitors), gm_target
#   (fclk*Csc), t_run (the transient's length). A point not settled within -tstop (its last 1 %
#   excursion inside the last 5 us) runs again to tlong (110 us: past the 100 us of row
#   tuning.settle plus the 5 us window, tests/cases/tuning_sch_test.tcl checks that), and every
#   figure comes from that run, so t_settle can show a miss of the row: a loop still moving
#   at 105 us reports t_settle > 100 us. A settled point costs nothing more.
#   Added here: settled (1 if t_settle is before the last 5 us of t_run), vcn_ota vcp_ota
#   (run/ota/<view>/ota.res: the OTA bench's tuned values at the same point; its Gm is the
#   chord over 0.25..0.45 V on the v1 side (ota/bench.tcl), the loop's over Vb on the v2 side).
# Results: run/tuning/<view>/<name>.res (name loop by default; tuning/spec.tcl reads
#   loop.t_settle); waveforms: run/tuning/<view>/<name>/<point>_loop.txt, columns
#   time vcn time vcp time vin time vip (vin/vip: integrator outputs before the RC hold).
# Usage: tclsh tuning/bench.tcl ?-set typ|ci? ?-fclk 10e6? ?-view sch? ?-tstop 40e-6? ?-jobs N?
#        ?-name loop? ?-netlist FILE?
source [file join [file dirname [info script]] .. lib ngspice.tcl]
source [file join [file dirname [info script]] .. lib xschem.tcl]

namespace eval tuning_bench {
    # Vb of the loops' replicas (vbn/vbp = vref +/- Vb): the tuning hand analysis's
    variable vb [ngspice::hand tuning vb]
    variable csc 1e-12
    # the long transient of an unsettled point (s): > the tuning.settle limit + the 5 us window
    variable tlong 110e-6
}

proc tuning_bench::circuit {netlist fclk} {
    variable vb
    set per [expr {1.0 / $fclk}]
    set pw [expr {$per / 2 - 1e-9}]
    return ".include $netlist
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vbn vbn 0 {vdd/2+$vb}
Vbp vbp 0 {vdd/2-$vb}
Iib vdd ibias 1u
Vclk clk 0 pulse(0 {vdd} 0 1n 1n $pw $per)
Xdut clk vref vbn vbp ibias vcn vcp vdd 0 tuning
.ic v(vcn)=0 v(xdut.xn.vi)=0 v(vcp)={vdd} v(xdut.xp.vi)={vdd} v(xdut.xn.x)={vdd/2} v(xdut.xp.x)={vdd/2}
"
}

# The monitor deck of one point: the two replica drives on a copy of the OTA, control
# voltages from sources set to the loop's final values (sourced after the transient).
proc tuning_bench::mondeck {netlist section vdd} {
    variable vb
    return "* tuning monitor OTAs
.lib [env::modellib] $section
.param vdd=$vdd
.include $netlist
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vbn vbn 0 {vdd/2+$vb}
Vbp vbp 0 {vdd/2-$vb}
Vmcn mcn 0 1.4
Vmcp mcp 0 0.4
Xmn vref vbn vref mcn mcp mon vdd 0 ota
Vmon mon 0 {vdd/2}
Xmp vref vbp vref mcn mcp mop vdd 0 ota
Vmop mop 0 {vdd/2}
.end
"
}

# final values (mean over the last 5 us), ripple and settling time of a transient to TSTOP
proc tuning_bench::settle_meas {tstop} {
    set t0 [expr {$tstop - 5e-6}]
    set c ""
    foreach v {vcn vcp} {
        append c "meas tran ${v}_f avg v($v) from=$t0 to=$tstop\n"
        append c "meas tran ${v}_pp pp v($v) from=$t0 to=$tstop\n"
        # last instant outside 1 % of the final value
        append c "let out_$v = abs(v($v) - ${v}_f) gt 0.01*abs(${v}_f)\n"
        append c "let ts_$v = vecmax(time * out_$v)\n"
    }
    append c "let tset = max(ts_vcn, ts_vcp)\nlet trun = $tstop\n"
    return $c
}

proc tuning_bench::control {fclk tstop mondir} {
    variable vb; variable csc; variable tlong
    set c "save v(vcn) v(vcp) v(xdut.xn.vi) v(xdut.xp.vi)\n"
    append c "tran 1n $tstop 0 5n\n[settle_meas $tstop]"
    # not settled before the last 5 us: the same start again, to tlong
    if {$tlong > $tstop} {
        append c "if tset ge [expr {$tstop - 5e-6}]\necho unsettled at [expr {$tstop*1e6}] us: again to [expr {$tlong*1e6}] us\n"
        append c "tran 1n $tlong 0 5n\n[settle_meas $tlong]end\n"
    }
    foreach v {vcn vcp} {
        append c "echo @@R ${v}_final \$&${v}_f\necho @@R ripple_$v \$&${v}_pp\necho @@R t_settle_$v \$&ts_$v\n"
    }
    append c "echo @@R t_settle \$&tset\necho @@R t_run \$&trun\n"
    append c "let gmt = [expr {$fclk * $csc}]\necho @@R gm_target \$&gmt\n"
    append c "set vnf = \"\$&vcn_f\"\nset vpf = \"\$&vcp_f\"\n"
    append c "let vin = v(xdut.xn.vi)\nlet vip = v(xdut.xp.vi)\n"
    append c "linearize vcn vcp vin vip\n"
    append c "wrdata %DIR%/%POINT%_loop.txt vcn vcp vin vip\n"
    # Gm of the replicas at the final control voltages (monitor deck, DC)
    append c "source [file join $mondir %POINT%.cir]\noption temp=%TEMP%\n"
    append c "alter vmcn dc = \$vnf\nalter vmcp dc = \$vpf\nop\n"
    append c "let gmn = i(vmon)/$vb\nlet gmp = -i(vmop)/$vb\necho @@R gm_n \$&gmn\necho @@R gm_p \$&gmp\n"
    # after `source` the job's own deck cannot be reset any more: one point per job (-chunk 1)
    return $c
}

proc tuning_bench::main {argv} {
    array set o [env::opts [list -set typ -fclk 10e6 -view sch -tstop 40e-6 -name loop -netlist "" -jobs [env::ncores]] $argv]
    set t0 [env::now]
    if {$o(-netlist) eq ""} {
        set o(-netlist) [xschem::netlist [file join $env::root tuning tuning.sch] [file join $env::run netlist sub] sub]
    }
    set o(-netlist) [file normalize $o(-netlist)]
    set pts [corners::set_of $o(-set)]
    set mondir [file join $env::run tuning $o(-view) $o(-name)_mon]
    file delete -force $mondir; file mkdir $mondir
    foreach pt $pts {
        lassign [corners::parse $pt] p t v
        set fh [open [file join $mondir $pt.cir] w]; puts $fh [mondeck $o(-netlist) $p $v]; close $fh
    }
    set res [ngspice::run -block tuning -view $o(-view) -name $o(-name) -points $pts -chunk 1 -jobs $o(-jobs) \
        -circuit [circuit $o(-netlist) $o(-fclk)] -control [control $o(-fclk) $o(-tstop) $mondir]]
    # the OTA bench's tuned values at the same points (chord Gm over 0.1 V, v1 side)
    set otares [file join $env::run ota $o(-view) ota.res]
    set ota [expr {[file exists $otares] ? [ngspice::load $otares] : {}}]
    puts [format "%-14s %8s %8s %8s %8s %9s %9s %9s %8s %8s %8s" point vcn vcp "vcn(ota)" "vcp(ota)" \
        "rip_n mV" "rip_p mV" "settle us" "GmN uA/V" "GmP uA/V" "target"]
    dict for {pt f} $res {
        if {[dict exists $f __error__]} { puts [format "%-14s ERROR %s" $pt [dict get $f __error__]]; continue }
        set on [expr {[dict exists $ota $pt vcn] ? [format %.4f [dict get $ota $pt vcn]] : "-"}]
        set op [expr {[dict exists $ota $pt vcp] ? [format %.4f [dict get $ota $pt vcp]] : "-"}]
        # a figure the point did not report prints as "-"
        set cols {}
        foreach {k fmt sc} {vcn_final %8.4f 1 vcp_final %8.4f 1 ripple_vcn %9.3f 1e3 ripple_vcp %9.3f 1e3
                            t_settle %9.2f 1e6 gm_n %8.3f 1e6 gm_p %8.3f 1e6 gm_target %8.3f 1e6} {
            set width [string range $fmt 1 [string first . $fmt]-1]
            if {[dict exists $f $k]} { lappend cols [format $fmt [expr {[dict get $f $k]*$sc}]] } else { lappend cols [format %${width}s -] }
        }
        puts [format "%-14s %s %s %8s %8s %s" $pt [lindex $cols 0] [lindex $cols 1] $on $op [join [lrange $cols 2 end]]]
        set ts [expr {[dict exists $f t_settle] ? [dict get $f t_settle] : 1e9}]
        set tr [expr {[dict exists $f t_run] ? [dict get $f t_run] : 0}]
        # settled: the last 1 % excursion ends before the averaging window of the run that counts
        set st [expr {$ts < $tr - 5e-6}]
        dict set res $pt settled $st
        if {$tr > $o(-tstop)} { puts [format "   %s: not settled within %.0f us: run again to %.0f us" $pt [expr {$o(-tstop)*1e6 - 5}] [expr {$tr*1e6}]] }
        if {!$st} { puts [format "   %s: NOT settled within %.0f us: final values are not steady state" $pt [expr {$tr*1e6 - 5}]] }
        if {$on ne "-"} { dict set res $pt vcn_ota $on }
        if {$op ne "-"} { dict set res $pt vcp_ota $op }
    }
    ngspice::save $res [file join $env::run tuning $o(-view) $o(-name).res]
    puts [format "tuning bench: %d point(s), %.1f s wall" [llength $pts] [expr {([env::now] - $t0) / 1000.0}]]
}

if {[info exists argv0] && [file tail $argv0] eq "bench.tcl"} { tuning_bench::main $argv }
