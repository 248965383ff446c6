# The benches of `make test`: every bench that a spec row reads, at the CI points (typical and
# the two CI extremes, corners::set_of ci) and 5 Monte Carlo seeds, schematic and extracted, in
# the run root of the tests ($HL_RUN, run/test by default). The tests read their results; the
# unmet gate (lib/unmet.tcl) checks every spec row on them.
#
#   tclsh tests/benches.tcl ?STAGE ...?   (default: all stages in order)
#
# A stage runs its commands in order (each a child process, its output kept in
# <run>/stages/<stage>.log and its summary printed) after the stages it needs, and leaves
# <run>/stages/<stage>.ok; a stage whose .ok exists is not run again in the same run root.
# Exit 1 when a command of a stage fails.
#
# Short forms (the CI figures; `make` runs the long ones): the core benches take -short 1:
# 8 us settling transients (window 2 us, a second one where vcn/vcp still drift by > 2 mV),
# THD from a one-cycle coherent record of 1024 points after 10 us of settling, the loops-running
# spur run 2 us + 10 us at 2048 points, noise at 20 points per decade; and -loops tuning: the
# settling transients (cutoff vs fclk, power) simulate the tuning block alone, the filter's
# supply current added from an op at the settled values (core/bench.tcl -loops: same vcn/vcp
# to 10 uV at tt, ~5x faster); extracted: the extracted tuning cells under the schematic's top,
# without the core-level routing that `make core-pex` (the whole extracted core) includes: at tt
# and 10 MHz that routing moves vcp by 11 mV, the cutoff by +4.9 % and the power by +5.7 %.
source [file join [file dirname [file normalize [info script]]] .. lib env.tcl]
source [file join $env::root lib corners.tcl]

namespace eval stage {
    variable root $env::root
    variable seeds $corners::seeds_ci
    variable need [dict create]
    variable cmds [dict create]
}

# stage NAME NEEDS COMMANDS: COMMANDS a list of argument lists for tclsh (script first)
proc stage::def {name needs commands} {
    variable need; variable cmds
    dict set need $name $needs
    dict set cmds $name $commands
}

proc stage::pexnet {blk cell} { return [file join $env::run $blk pex $cell.spice] }

namespace eval stage {
    set r $root
    def hand {} [list \
        [list $r/devices/sqlaw.tcl -set full -seeds $seeds] \
        [list $r/ota/hand.tcl] \
        [list $r/filter/hand.tcl -point hand -out [file join $env::run filter hand hand.res]] \
        [list $r/tuning/hand.tcl] \
        [list $r/filter/noise.tcl] \
        [list $r/r2r/hand.tcl]]
    def sch_ota {hand} [list [list $r/ota/bench.tcl -set ci -seeds $seeds]]
    # the rail-to-rail OTA (issue 13): the parts its spec rows read (no held-input curves, which
    # only the datasheet plots) at the CI points, eps and small-signal at the seeds
    def sch_r2r {hand} [list [list $r/r2r/bench.tcl -set ci -seeds $seeds -only {eps small swing thd}]]
    def sch_filter {sch_ota} [list [list $r/filter/bench.tcl -set ci -seeds $seeds]]
    def sch_tuning {sch_ota} [list [list $r/tuning/bench.tcl -set ci]]
    def sch_core {sch_tuning} [list \
        [list $r/core/bench.tcl -set ci -short 1 -loops tuning -only {tune power} -fclks {6 10 15}] \
        [list $r/core/bench.tcl -set ci -short 1 -only {thd cm noise} -reuse 1]]
    # the committed layouts (tests check that they equal fresh builds) extracted, C + coupling
    def pex_extract {} [list [list $r/tests/extract.tcl ota filter tuning/clkgen tuning/nbias tuning/ntune tuning/ptune]]
    def pex_ota {hand pex_extract} [list [list $r/ota/bench.tcl -set ci -seeds $seeds -view pex -netlist [pexnet ota ota]]]
    def pex_filter {pex_ota} [list [list $r/filter/bench.tcl -set ci -seeds $seeds -view pex -netlist [pexnet filter filter]]]
    def pex_core {pex_filter sch_core} [list \
        [list $r/core/bench.tcl -set ci -view pex -short 1 -loops tuning -nospur 1 -only {tune power} -fclks {6 10 15}] \
        [list $r/core/bench.tcl -set ci -view pex -short 1 -loops tuning -only thd -nospur 1 -reuse 1]]
    unset r
}

proc stage::order {} { variable cmds; return [dict keys $cmds] }

proc stage::run {name} {
    variable need; variable cmds
    if {![dict exists $cmds $name]} { error "no stage '$name' (stages: [order])" }
    set dir [file join $env::run stages]
    set ok [file join $dir $name.ok]
    if {[file exists $ok]} { return 1 }
    foreach n [dict get $need $name] { if {![run $n]} { return 0 } }
    file mkdir $dir
    set log [file join $dir $name.log]
    set fh [open $log w]
    set t0 [clock milliseconds]
    puts "-- stage $name"; flush stdout
    set good 1
    foreach c [dict get $cmds $name] {
        set t1 [clock milliseconds]
        puts $fh "\$ [env::tclsh] $c"; flush $fh
        set code [catch {exec [env::tclsh] {*}$c >@ $fh 2>@1} err]
        set dt [expr {([clock milliseconds] - $t1) / 1000.0}]
        puts [format "   %-70s %s (%.1f s)" [string map [list $env::run/ "<run>/" $env::root/ ""] [string range $c 0 end]] \
            [expr {$code ? "FAILED" : "ok"}] $dt]
        flush stdout
        if {$code} { puts $fh "FAILED: $err"; set good 0; break }
    }
    close $fh
    puts [format "-- stage %s: %s (%.1f s, log %s)" $name [expr {$good ? "ok" : "FAILED"}] \
        [expr {([clock milliseconds] - $t0) / 1000.0}] $log]
    if {!$good} {
        set fh [open $log]; set lines [split [read $fh] \n]; close $fh
        puts [join [lrange $lines end-30 end] \n]
        return 0
    }
    set fh [open $ok w]; puts $fh [clock seconds]; close $fh
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set todo [expr {[llength $argv] ? $argv : [stage::order]}]
    set good 1
    foreach s $todo { if {![stage::run $s]} { set good 0 } }
    exit [expr {!$good}]
}
