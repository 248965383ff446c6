# OTA benches (schematic or extracted view), one ngspice session per job; at every point:
#  1. Vcn for GmN = target (chord of Iout over V1 = vref + 0..Vb, V2 = vref), then Vcp
#     for GmP = target (V1 = vref - 0..Vb): what the tuning loops reach; the N/P match
#  2. at those, differential DC sweeps at input CMs 0.2..1.6 V: Gm(0) and the linearity
#     error of thesis eq. (2.33), eps = (Io(Vin) - Io(0) - Gm(0) Vin) / (Gm(0) Vin)
#     over 0.02 V <= |Vin| <= min(0.7 V, 2 CM, 2 (1.71 V - CM)): 0.7 V is the largest
#     differential input the filter's input OTA sees (1.4 Vpp), and no input leaves the
#     rails at the lowest supply
#  3. supply current at the signal ground, output admittance (Gm*Rout), phase at 2.4 MHz,
#     output and input pin capacitances cout, cin (common mode) at 1 MHz, and cx, the
#     capacitance between v1 and v2
# Usage: tclsh ota/bench.tcl ?-set typ|ci|full? ?-seeds N? ?-view sch? ?-netlist FILE (default: xschem netlist of ota/ota.sch)?
source [file join [file dirname [info script]] .. lib ngspice.tcl]
source [file join [file dirname [info script]] .. lib xschem.tcl]

namespace eval ota_bench {
    variable cms {0.2 0.4 0.6 0.8 0.9 1.0 1.2 1.4 1.6}
    variable vdmax 0.7
    variable vddmin 1.71
    # Vcn/Vcp and N/P match: chord Gm of each side between these V1 - vref (V): 0..Vb, the
    # chord the tuning loops' replicas force to fclk*Csc (Vb from tuning/hand.tcl: it reaches
    # past the rectifier trickle offset T/Gm, ota/hand.tcl); read when the bench runs
    variable chord {}
}

proc ota_bench::gm_target {} {
    return [ngspice::hand ota gm]
}

# The OTA subcircuit's pins, read from its .subckt line; the instance connects by name.
proc ota_bench::instance {netlist} {
    set f [open $netlist r]; set txt [read $f]; close $f
    if {![regexp -nocase -line {^\.subckt\s+ota\s+(.*)$} $txt -> pins]} { error "no .subckt ota in $netlist" }
    return "Xdut [string map {vss 0} [string trim $pins]] ota"
}

proc ota_bench::circuit {netlist} {
    return ".include $netlist
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vvcn vcn 0 1.5
Vvcp vcp 0 0.3
Vout out 0 {vdd/2}
Vcm cm 0 {vdd/2}
Vd d 0 0
B1 v1 0 V=v(cm)+v(d)/2
B2 v2 0 V=v(cm)-v(d)/2
[instance $netlist]
"
}

# diag 1 (schematic view): also the quiescent current of the v1 N-cell and P-cell input dividers
# (follower M1), which shows where the cells sit in their windows at the signal ground
proc ota_bench::control {{diag 0}} {
    variable cms; variable vdmax; variable vddmin; variable chord
    if {![llength $chord]} { set chord [list 0 [ngspice::hand tuning vb]] }
    set g [gm_target]
    set c "* 1. Vcn, Vcp for Gm = $g (chords over V1 - vref = $chord V, V2 = vref)\n"
    lassign $chord lo hi
    # one side's chord Gm as a vector over a sweep of its control voltage
    set sweep {{side src range name} {
        upvar lo lo hi hi
        set t ""
        foreach k {lo hi} {
            set x [set $k]
            append t "op\nlet x = %VDD%/2 + [expr {$side*$x/2.0}]\nalter vcm dc = x\nalter vd dc = [expr {$side*$x}]\n"
            append t "dc $src $range\nlet i$k = [expr {-$side}]*i(vout)\nset p$k = \$curplot\n"
        }
        append t "let $name = ({\$plo}.ilo - ihi)/[expr {$lo - $hi}]\n"
    }}
    append c [apply $sweep 1 vvcn "0.8 %VDD% 0.002" gmn]
    append c "meas dc vcn_t when gmn=$g\necho @@R vcn \$&vcn_t\nalter vvcn dc = vcn_t\n"
    append c [apply $sweep -1 vvcp "0 1.0 0.002" gmp]
    append c "meas dc vcp_t when gmp=$g\necho @@R vcp \$&vcp_t\nalter vvcp dc = vcp_t\n"
    # N/P match at the tuned point: the same chords, each side's control at its tuned value
    set one {{side} {
        upvar lo lo hi hi
        set t ""
        foreach k {lo hi} {
            set x [set $k]
            append t "let x = %VDD%/2 + [expr {$side*$x/2.0}]\nalter vcm dc = x\nalter vd dc = [expr {$side*$x}]\nop\nlet i$k = [expr {-$side}]*i(vout)\nset v$k = \"\$&i$k\"\n"
        }
        append t "let g = (\$vlo - \$vhi)/[expr {$lo - $hi}]\n"
    }}
    append c [apply $one 1] "set gnv = \"\$&g\"\n" [apply $one -1]
    append c "let nperr = abs(\$gnv - g)/(\$gnv + g)*2\necho @@R np_err \$&nperr\n"
    # 2. eps at each input CM
    set worst {}
    set i 0
    foreach cm $cms {
        set lim [expr {min($vdmax, 2*$cm, 2*($vddmin - $cm))}]
        append c "op\nalter vcm dc = $cm\ndc vd -$lim $lim 0.005\n"
        append c "let io = -i(vout)\nlet gd = deriv(io)\nlet vv = v(d)\n"
        append c "meas dc gm0 find gd at=0\nmeas dc io0 find io at=0\n"
        append c "let den = gm0*vv + (abs(vv) lt 0.015)\n"
        append c "let msk = (abs(vv) ge 0.02)\n"
        append c "let eps = 100*abs((io - io0 - gm0*vv)/den)*msk\n"
        append c "let e$i = vecmax(eps)\necho @@R eps_cm$i \$&e$i\necho @@R gm_cm$i \$&gm0\n"
        append c "wrdata %DIR%/%POINT%_vi_cm$i.txt io eps\n"
        if {$cm == 0.9} { append c "echo @@R gm \$&gm0\n" }
        incr i
    }
    # 3. supply current, output admittance, transconductance phase
    append c "op\nlet x = %VDD%/2\nalter vcm dc = x\nalter vd dc = 0\nop\nlet iq = -i(vdd)\necho @@R iq \$&iq\n"
    if {$diag} {
        set dn @m.xdut.xn1.xc.xm1.msky130_fd_pr__nfet_01v8_lvt\[id\]; set dp @m.xdut.xp1.xc.xm1.msky130_fd_pr__pfet_01v8_lvt\[id\]
        append c "save all $dn $dp\nop\nlet idn = abs($dn)\nlet idp = abs($dp)\necho @@R idiv_n \$&idn\necho @@R idiv_p \$&idp\n"
    }
    append c "alter vout ac = 1\nac dec 10 1e3 1e8\nlet yo = mag(i(vout))\nmeas ac yout find yo at=1e3\n"
    append c "echo @@R yout \$&yout\n"
    # pin capacitances at 1 MHz (the loads an OTA puts on a filter node; filter/hand.tcl absorbs
    # them into the node capacitors): output, with vout driven; input v1, with v1 and v2 both
    # driven through vcm (no differential signal, so no output current term)
    append c "let co = abs(imag(i(vout)))/(2*pi*frequency)\nmeas ac cout find co at=1e6\necho @@R cout \$&cout\n"
    append c "alter vout ac = 0\nalter vcm ac = 1\nac dec 10 1e5 1e7\n"
    append c "let ci = abs(imag(b1#branch))/(2*pi*frequency)\nmeas ac cin find ci at=1e6\necho @@R cin \$&cin\n"
    # input-to-input capacitance cx = -Im(y12)/w at 1 MHz (in the filter v1 and v2 sit on
    # different nodes, where cin, measured in common mode, does not see it): i1 = y11 + y12 with
    # both inputs driven, 0.5 (y11 - y12) with vd, so y12 = (i1cm - 2 i1d) / 2 (b1's branch
    # current flows into v1, so Im(b1#branch) = -w cin: the signs below)
    append c "ac lin 1 1e6 1e6\nlet icx = imag(b1#branch)\nset icx = \$&icx\nalter vcm ac = 0\nalter vd ac = 1\n"
    append c "ac lin 1 1e6 1e6\nlet cx = (\$icx - 2*imag(b1#branch))/2/(2*pi*1e6)\necho @@R cx \$&cx\nalter vd ac = 0\n"
    append c "alter vout ac = 0\nalter vd ac = 1\nac dec 20 1e3 1e8\nlet ph = 180/pi*cph(-i(vout))\n"
    append c "meas ac ph0 find ph at=1e3\nmeas ac ph24 find ph at=2.4e6\nlet exph = ph0 - ph24\n"
    append c "echo @@R phase_24 \$&exph\nalter vd ac = 0\n"
    return $c
}

# Post-process: worst eps over the CMs, Gm*Rout.
proc ota_bench::finish {res} {
    variable cms
    dict for {pt f} $res {
        if {[dict exists $f __error__]} continue
        # worst over the CMs only when every CM reported (else the row is MISSING)
        set e {}
        for {set i 0} {$i < [llength $cms]} {incr i} {
            if {[dict exists $f eps_cm$i]} { lappend e [dict get $f eps_cm$i] }
        }
        if {[llength $e] == [llength $cms]} { dict set res $pt eps_worst [tcl::mathfunc::max {*}$e] }
        if {[dict exists $f gm] && [dict exists $f yout]} {
            dict set res $pt gm_rout [expr {[dict get $f gm] / [dict get $f yout]}]
        }
    }
    return $res
}

proc ota_bench::main {argv} {
    array set o [env::opts {-set ci -seeds 0 -view sch -netlist ""} $argv]
    # the schematic view is the xschem netlist of ota/ota.sch (top as a .subckt)
    if {$o(-netlist) eq ""} { set o(-netlist) [xschem::netlist [file join $env::root ota ota.sch] [file join $env::run netlist sub] sub] }
    set o(-netlist) [file normalize $o(-netlist)]
    set pts [corners::set_of $o(-set)]
    set res [finish [ngspice::run -block ota -view $o(-view) -name ota -circuit [circuit $o(-netlist)] \
        -control [control [expr {$o(-view) eq "sch"}]] -points $pts]]
    ngspice::save $res [file join $env::run ota $o(-view) ota.res]
    if {$o(-seeds) > 0} {
        set s {}; for {set k 1} {$k <= $o(-seeds)} {incr k} { lappend s $k }
        set mc [finish [ngspice::run -block ota -view $o(-view) -name ota_mc -circuit [circuit $o(-netlist)] \
            -control [control [expr {$o(-view) eq "sch"}]] -points [corners::set_of typ] -seeds $s]]
        # one results file per bench: PVT points and seeds side by side for the checker
        ngspice::save [dict merge $res $mc] [file join $env::run ota $o(-view) ota.res]
        file delete [file join $env::run ota $o(-view) ota_mc.res]
        stamp::merge [file join $env::run ota $o(-view) ota.stamp] [file join $env::run ota $o(-view) ota_mc.stamp]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "bench.tcl"} { ota_bench::main $argv }
