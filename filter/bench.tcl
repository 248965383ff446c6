# Filter AC bench (schematic or extracted view), one ngspice session per job; at every point:
#  Vcn, Vcp from the OTA bench results (run/ota/<view>/ota.res, figures vcn and vcp of the
#  same point or seed: what the tuning loops reach); a point without them is reported failed.
#  Stimulus: in = vref + offset (DC, -offset V, 0 by default: emulates the input common
#  mode) + ac 1; vref = vdd/2 as in the OTA bench (0.90 V at 1.80 V).
#  Figures (echo @@R):
#    gain_pb  |H| in dB at 100 kHz;  phase_pb  phase at 100 kHz in degrees (0 = non-inverting)
#    f3db     first frequency where |H| falls 3 dB below gain_pb (Hz)
#    ripple   max - min of |H| (dB) from the sweep start (1 kHz) to fp = f3db * resp.fp_Hz/resp.f3db_Hz
#    stop     min attenuation relative to gain_pb above fs = f3db * resp.fs_Hz/resp.f3db_Hz, up to 20 MHz
#             (each only when its window holds a sweep point; an empty window: @@E, no figure)
#    fp, fs   the edges used (Hz)
#  and wrdata <point>_ac.txt (frequency, |H| dB, phase deg) in run/filter/<view>/ac/.
# Results: run/filter/<view>/ac.res (filter/spec.tcl reads ac.gain_pb ac.ripple ac.stop ac.f3db).
# Usage: tclsh filter/bench.tcl ?-set typ|ci|full? ?-seeds N? ?-view sch? ?-netlist FILE
#        (default: xschem netlist of filter/filter.sch, top as a .subckt)? ?-offset V?
source [file join [file dirname [info script]] .. lib ngspice.tcl]
source [file join [file dirname [info script]] .. lib xschem.tcl]

namespace eval filter_bench {
    variable fpb 1e5
    variable fmax 2e7
}

# Ratios fp/f3db and fs/f3db of the nominal (ideal) response, from the hand analysis.
proc filter_bench::ratios {} {
    set f [file join $env::run filter hand hand.res]
    if {![file exists $f]} {
        exec [env::tclsh] [file join $env::root filter hand.tcl] -point hand -out $f
    }
    set r [dict get [ngspice::load $f] hand]
    set f3 [dict get $r resp.f3db_Hz]
    return [list [expr {[dict get $r resp.fp_Hz] / $f3}] [expr {[dict get $r resp.fs_Hz] / $f3}]]
}

# Tuning voltages per point (and seed) from the OTA bench: dict point -> {vcn vcp}.
proc filter_bench::tuning {view} {
    set f [file join $env::run ota $view ota.res]
    set out [dict create]
    if {![file exists $f]} { return $out }
    dict for {pt figs} [ngspice::load $f] {
        if {[dict exists $figs vcn] && [dict exists $figs vcp]} {
            dict set out $pt [list [dict get $figs vcn] [dict get $figs vcp]]
        }
    }
    return $out
}

# The filter subcircuit's pins, read from its .subckt line; the instance connects by name.
proc filter_bench::instance {netlist} {
    set f [open $netlist r]; set txt [read $f]; close $f
    if {![regexp -nocase -line {^\.subckt\s+filter\s+(.*)$} $txt -> pins]} { error "no .subckt filter in $netlist" }
    return "Xdut [string map {vss 0} [string trim $pins]] filter"
}

proc filter_bench::circuit {netlist offset} {
    return ".include $netlist
Vdd vdd 0 {vdd}
Vref vref 0 {vdd/2}
Vvcn vcn 0 1.4
Vvcp vcp 0 0.4
Vin in vref dc $offset ac 1
[instance $netlist]
"
}

# Control: select Vcn/Vcp for the point by name (strcmp), then the AC sweep and the figures.
proc filter_bench::control {tune rfp rfs} {
    variable fpb; variable fmax
    set c "set fpt = \"%POINT%\"\nlet vcnt = -1\nlet vcpt = -1\n"
    dict for {pt v} $tune {
        lassign $v vn vp
        append c "strcmp _fb \$fpt \"$pt\"\nif \$_fb = 0\nlet vcnt = $vn\nlet vcpt = $vp\nend\n"
    }
    append c "if vcnt < 0\necho no tuning voltages for %POINT%\nelse\n"
    append c "alter vvcn dc = \$&vcnt\nalter vvcp dc = \$&vcpt\n"
    append c "ac dec 200 1e3 $fmax\n"
    append c "let hdb = db(v(out))\nlet hph = 180/pi*cph(v(out))\nlet fr = real(frequency)\n"
    append c "meas ac gpb find hdb at=$fpb\nmeas ac ppb find hph at=$fpb\n"
    append c "let g3 = gpb - 3\nmeas ac f3 when hdb=\$&g3 fall=1\n"
    append c "let fpe = f3*$rfp\nlet fse = f3*$rfs\n"
    append c "let inp = fr le fpe\nlet ins = fr ge fse\n"
    append c "let hmx = vecmax(hdb*inp - 1000*(1-inp))\nlet hmn = vecmin(hdb*inp + 1000*(1-inp))\n"
    append c "let rip = hmx - hmn\n"
    append c "let smx = vecmax(hdb*ins - 1000*(1-ins))\nlet stp = gpb - smx\n"
    append c "echo @@R gain_pb \$&gpb\necho @@R phase_pb \$&ppb\necho @@R f3db \$&f3\n"
    # an empty window (no sweep point from the sweep start to fp, or from fs to fmax) gives no
    # ripple or stopband figure: the +-1000 dB masks would read -2000 dB ripple and gpb + 1000 dB
    # attenuation there. Refused as @@E (the row is MISSING with this reason); one point passes.
    # (-1: no window at all, f3db not measured)
    append c "let npb = -1\nlet nsb = -1\nlet npb = vecmax(inp)\nlet nsb = vecmax(ins)\n"
    foreach {n w fig val what} [list npb passband ripple rip "from 1 kHz to fp \$&fpe Hz" \
            nsb stopband stop stp "from fs \$&fse Hz to [format %g $fmax] Hz"] {
        append c "if $n > 0\necho @@R $fig \$&$val\nelse\nif $n eq 0\n"
        append c "echo @@E $fig empty $w window: no sweep point $what\nelse\n"
        append c "echo @@E $fig no $w window: no -3 dB frequency\nend\nend\n"
    }
    append c "echo @@R fp \$&fpe\necho @@R fs \$&fse\n"
    append c "echo @@R vcn \$&vcnt\necho @@R vcp \$&vcpt\n"
    append c "wrdata %DIR%/%POINT%_ac.txt hdb hph\n"
    append c "end\n"
    return $c
}

# Points without tuning voltages: not simulated, reported failed.
proc filter_bench::bench {name netlist pts seeds tune rfp rfs view offset} {
    set keys {}
    foreach pt $pts {
        if {[llength $seeds]} { foreach k $seeds { lappend keys "${pt}#s$k" } } else { lappend keys $pt }
    }
    set missing {}
    foreach k $keys { if {![dict exists $tune $k]} { lappend missing $k } }
    set res [dict create]
    if {[llength $missing] < [llength $keys]} {
        set res [ngspice::run -block filter -view $view -name $name -circuit [circuit $netlist $offset] \
            -control [control $tune $rfp $rfs] -points $pts -seeds $seeds]
    }
    foreach k $missing {
        dict set res $k [dict create __error__ "no vcn/vcp for $k in run/ota/$view/ota.res (run tclsh ota/bench.tcl)"]
    }
    return $res
}

proc filter_bench::main {argv} {
    array set o [env::opts {-set ci -seeds 0 -view sch -netlist "" -offset 0} $argv]
    set t0 [env::now]
    if {$o(-netlist) eq ""} {
        set o(-netlist) [xschem::netlist [file join $env::root filter filter.sch] [file join $env::run netlist sub] sub]
    }
    set o(-netlist) [file normalize $o(-netlist)]
    lassign [ratios] rfp rfs
    set tune [tuning $o(-view)]
    set pts [corners::set_of $o(-set)]
    set out [file join $env::run filter $o(-view) ac.res]
    set res [bench ac $o(-netlist) $pts {} $tune $rfp $rfs $o(-view) $o(-offset)]
    ngspice::save $res $out
    if {$o(-seeds) > 0} {
        set s {}; for {set k 1} {$k <= $o(-seeds)} {incr k} { lappend s $k }
        set mc [bench ac_mc $o(-netlist) [corners::set_of typ] $s $tune $rfp $rfs $o(-view) $o(-offset)]
        ngspice::save [dict merge $res $mc] $out
        file delete [file join $env::run filter $o(-view) ac_mc.res]
        stamp::merge [file join $env::run filter $o(-view) ac.stamp] [file join $env::run filter $o(-view) ac_mc.stamp]
        set res [dict merge $res $mc]
    }
    dict for {pt f} $res {
        if {[dict exists $f __error__]} { puts [format "%-20s FAILED: %s" $pt [dict get $f __error__]]; continue }
        set g {}
        foreach k {gain_pb phase_pb ripple f3db stop} {
            lappend g "$k=[expr {[dict exists $f $k] ? [format %.4g [dict get $f $k]] : {-}}]"
        }
        puts [format "%-20s %s" $pt [join $g "  "]]
    }
    puts "wrote $out ([format %.1f [expr {([env::now] - $t0) / 1000.0}]] s)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { filter_bench::main $argv }
