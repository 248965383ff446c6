# ngspice driver: runs one bench over a set of PVT points and/or Monte Carlo seeds,
# in parallel, with a timeout, keeping ngspice restarts (4-5 s library load each) low.
#
# A bench is two texts:
#   circuit  - netlist lines (no .lib, no .control); may use the parameter {vdd}.
#   control  - ngspice control commands run at every point; they report figures with
#              `echo @@R name $&vector` and may use %POINT%, %DIR% (the job's folder),
#              %VDD% and %TEMP% (the point's supply and temperature); `echo @@E name text`
#              says that figure NAME could not be measured at this point, and why.
# The driver writes one deck per job: `.lib <kit> <section>`, `.param vdd=...`, the circuit
# and a control block that visits its points (alterparam vdd; reset; option temp) or its
# seeds (setseed k; mc_source). Results: run/<block>/<view>/<bench>.res, one line per
# figure: "<point> <name> <value>"; a point that produced nothing gets "<point> __error__ {why}".
# A value is a figure only when it is a finite number: nan, inf, -INF, an empty or missing
# value, or an @@E line leave the figure out and give the point an __error__ naming the figure
# and its text (the spec check then reports the row MISSING with that reason).
source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] corners.tcl]
source [file join [file dirname [info script]] stamp.tcl]

namespace eval ngspice {
    variable jobs; variable queue; variable running 0; variable left 0
    variable total 0; variable seen 0; variable t0 0; variable label ""; variable cpu 0.0
}

# Split a list into chunks of at most n items.
proc ngspice::chunks {items n} {
    set out {}
    for {set i 0} {$i < [llength $items]} {incr i $n} {
        lappend out [lrange $items $i [expr {$i + $n - 1}]]
    }
    return $out
}

# Plan the jobs: list of {section vdd0 points seeds}. PVT points are grouped by process
# section; MC seeds are chunked per corner. Chunks are sized so that the job count is
# close to the core count (fewer restarts on 2 cores, all cores busy on 8).
proc ngspice::plan {points seeds ncores {chunk 0}} {
    set jobs {}
    if {[llength $seeds]} {
        foreach pt $points {
            lassign [corners::parse $pt] p t v
            set n [expr {max(1, int(ceil(double([llength $seeds]) / $ncores)))}]
            if {$chunk > 0} { set n [expr {min($n, $chunk)}] }
            foreach ch [chunks $seeds $n] { lappend jobs [list ${p}_mm $v [list $pt] $ch] }
        }
        return $jobs
    }
    set bysec [dict create]
    foreach pt $points { dict lappend bysec [lindex [corners::parse $pt] 0] $pt }
    set ngroups [dict size $bysec]
    set per [expr {max(1, int(ceil(double([llength $points]) / max($ncores, $ngroups))))}]
    if {$chunk > 0} { set per [expr {min($per, $chunk)}] }
    dict for {sec pts} $bysec {
        foreach ch [chunks $pts $per] {
            lappend jobs [list $sec [lindex [corners::parse [lindex $ch 0]] 2] $ch {}]
        }
    }
    return $jobs
}

proc ngspice::deck {title section vdd points seeds circuit control dir} {
    set d "* $title\n.lib [env::modellib] $section\n.param vdd=$vdd\n$circuit\n.control\n"
    append d "set noaskquit\n"
    foreach pt $points {
        lassign [corners::parse $pt] p t v
        if {[llength $seeds]} {
            foreach k $seeds {
                set key "${pt}#s$k"
                append d "setseed $k\nmc_source\noption temp=$t\necho @@P $key\n"
                append d [string map [list %POINT% $key %DIR% $dir %VDD% $v %TEMP% $t] $control] "\n"
            }
        } else {
            append d "alterparam vdd=$v\nreset\noption temp=$t\necho @@P $pt\n"
            append d [string map [list %POINT% $pt %DIR% $dir %VDD% $v %TEMP% $t] $control] "\n"
        }
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# Run a bench. Options:
#   -block B -view V -name N -circuit TEXT -control TEXT
#   -points LIST (corner names, default typical) -seeds LIST (Monte Carlo seeds, default none)
#   -timeout S (per point, default 3600): the one guard that ends a hung ngspice, reported
#            as an error; set >= 10x a point's run on a loaded 2-core machine so that load
#            never trips it (benches are bounded by step counts, not by it) -jobs N (default: nproc)
#   -chunk N (at most N points per ngspice job; 0 = no limit): 1 for a bench whose control
#            block loads another circuit (source), after which the job's deck cannot be reset
# Returns a dict point -> dict name -> value (and __error__ for a failed point).
proc ngspice::run {args} {
    variable jobs; variable queue; variable running; variable left
    variable total; variable seen; variable t0; variable label; variable cpu
    array set o [list -points [corners::set_of typ] -seeds {} -timeout 3600 -chunk 0 \
        -jobs [env::ncores] -view sch -control "" -circuit ""]
    # an unknown option (a misspelled -seeds, -points...) is refused, never ignored
    set err [env::optcheck [array get o] $args {-block -name}]
    if {$err ne ""} { error "ngspice::run: $err" }
    array set o $args
    env::require ngspice timeout
    set dir [file join $env::run $o(-block) $o(-view) $o(-name)]
    file delete -force $dir
    file mkdir $dir
    stamp::once [file join $env::run $o(-block) $o(-view) $o(-name).stamp] [stamp::setname $o(-points) $o(-seeds)]
    # the kit's init, then one thread per ngspice (the driver already runs one job per core):
    # ngspice 45 here calls omp_set_num_threads(2) unless num_threads is set; OMP_NUM_THREADS
    # has no effect (../shared/notes/toolchain.md)
    file copy -force [file join [env::pdk] libs.tech combined spinit] [file join $dir .spiceinit]
    set fh [open [file join $dir .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
    set plan [plan $o(-points) $o(-seeds) $o(-jobs) $o(-chunk)]
    array unset jobs; set queue {}
    set i 0
    foreach job $plan {
        lassign $job sec vdd pts sds
        set deck [file join $dir job$i.cir]
        set f [open $deck w]
        puts $f [deck "$o(-block)/$o(-name) job $i" $sec $vdd $pts $sds $o(-circuit) $o(-control) $dir]
        close $f
        set n [expr {[llength $pts] * max(1, [llength $sds])}]
        set jobs($i,deck) $deck
        set jobs($i,limit) [expr {int($o(-timeout) * $n + 15)}]
        set jobs($i,lines) {}
        lappend queue $i
        incr i
    }
    set total 0
    foreach job $plan { incr total [expr {[llength [lindex $job 2]] * max(1, [llength [lindex $job 3]])}] }
    set seen 0; set left [llength $queue]; set running 0; set t0 [env::now]; set cpu 0.0
    set label "$o(-block)/$o(-view)/$o(-name)"
    puts "\[$label\] $total points in [llength $queue] ngspice jobs on $o(-jobs) cores"
    flush stdout
    while {$running < $o(-jobs) && [llength $queue]} { launch $dir }
    set ::ngspice::_done 0
    if {$left > 0} { vwait ::ngspice::_done }
    set res [collect $plan]
    save $res [file join $env::run $o(-block) $o(-view) $o(-name).res]
    puts "\[$label\] done in [format %.1f [expr {([env::now] - $t0) / 1000.0}]] s (ngspice CPU [format %.1f $cpu] s)"
    flush stdout
    return $res
}

proc ngspice::launch {dir} {
    variable jobs; variable queue; variable running
    set i [lindex $queue 0]; set queue [lrange $queue 1 end]
    set cmd "timeout -k 5 $jobs($i,limit) ngspice -b [file tail $jobs($i,deck)]"
    # the job's CPU seconds (GNU time, when present) for the run's summary line
    if {[file executable /usr/bin/time]} { set cmd "/usr/bin/time -f '@@CPU %U %S' $cmd" }
    if {[auto_execok stdbuf] ne ""} { set cmd "stdbuf -oL $cmd" }
    set fh [open "|[list sh -c "cd '$dir' && exec $cmd"] 2>@1" r]
    fconfigure $fh -blocking 0 -buffering line
    set jobs($i,fh) $fh
    incr running
    fileevent $fh readable [list ngspice::readjob $i $dir]
}

proc ngspice::readjob {i dir} {
    variable jobs; variable running; variable left; variable queue
    variable total; variable seen; variable t0; variable label; variable cpu
    set fh $jobs($i,fh)
    while {[gets $fh line] >= 0} {
        lappend jobs($i,lines) $line
        if {[regexp {^@@CPU ([0-9.]+) ([0-9.]+)} $line -> u sy]} { set cpu [expr {$cpu + $u + $sy}] }
        if {[string match "@@P *" $line]} {
            incr seen
            puts [format "\[%s\] %3d/%d %-20s %6.1f s" $label $seen $total [lindex $line 1] \
                [expr {([env::now] - $t0) / 1000.0}]]
            flush stdout
        }
    }
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    set jobs($i,status) ok
    if {[catch {close $fh} err opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        set jobs($i,status) [expr {$code == 124 || $code == 137 ?
            "timeout after $jobs($i,limit) s" : "ngspice exit $code"}]
    }
    set f [open [file join $dir job$i.log] w]; puts $f [join $jobs($i,lines) \n]; close $f
    incr running -1; incr left -1
    if {[llength $queue]} { launch $dir }
    if {$left == 0} { set ::ngspice::_done 1 }
}

# The reason a figure's text is no figure (the text is never passed through expr: "nan" is a
# domain error there).
proc ngspice::notfinite {name val} {
    if {$val eq ""} { set val "no value" }
    return "$name is not a finite number ($val)"
}

# Parse the logs of all jobs into point -> {name value}; points with no figure get __error__.
# Refused as figures (each named in the point's __error__): a value that is not a finite number
# (nan, inf, -INF, empty) and a figure reported unmeasurable by an @@E line. A job cut short
# (timeout, crash, non-zero exit) keeps no figure of the point it was running: that point's
# figures are dropped and its __error__ is the job's status.
proc ngspice::collect {plan} {
    variable jobs
    set res [dict create]
    set i 0
    foreach job $plan {
        lassign $job sec vdd pts sds
        set expect {}
        foreach pt $pts {
            if {[llength $sds]} { foreach k $sds { lappend expect "${pt}#s$k" } } else { lappend expect $pt }
        }
        set cur ""; set errs [dict create]; set bad [dict create]
        foreach line $jobs($i,lines) {
            if {[regexp {^@@P (\S+)} $line -> cur]} { dict set res $cur [dict create]; continue }
            if {$cur ne "" && [regexp {^@@R (\S+) ?(\S*)} $line -> name val]} {
                if {[env::finite $val]} {
                    dict set res $cur $name $val
                } else {
                    dict lappend bad $cur [notfinite $name $val]
                }
                continue
            }
            if {$cur ne "" && [regexp {^@@E (\S+) ?(.*)$} $line -> name why]} {
                dict lappend bad $cur "$name not measured: [string trim $why]"
                continue
            }
            if {$cur ne "" && [regexp -nocase {error|too small|singular|aborted} $line]} {
                dict lappend errs $cur [string trim $line]
            }
        }
        # the cut point: no partial figures, the job's status as its reason
        if {$jobs($i,status) ne "ok" && $cur ne ""} {
            set why $jobs($i,status)
            if {[dict exists $errs $cur]} { append why ": " [lindex [dict get $errs $cur] 0] }
            dict set res $cur [dict create __error__ $why]
            dict unset bad $cur
        }
        dict for {pt msgs} $bad { dict set res $pt __error__ [join $msgs "; "] }
        foreach pt $expect {
            if {![dict exists $res $pt] || [dict size [dict get $res $pt]] == 0} {
                set why $jobs($i,status)
                if {[dict exists $errs $pt]} { append why ": " [lindex [dict get $errs $pt] 0] }
                if {$why eq "ok"} { set why "no figure reported" }
                dict set res $pt [dict create __error__ $why]
            }
        }
        incr i
    }
    return $res
}

# Write results (point -> figure -> value) as "<point> <name> <value>" lines.
proc ngspice::save {res file} {
    set f [open $file w]
    dict for {pt figs} $res { dict for {k v} $figs { puts $f [list $pt $k $v] } }
    close $f
}

# Read a results file back: dict point -> dict name -> value. A line that is not
# "point name value" nor blank is an error naming the file and line; a value that is not a
# finite number is no figure: the point's __error__ names it (__error__ lines are the driver's).
proc ngspice::load {file} {
    set res [dict create]
    set f [open $file r]
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} len] || $len != 3} { close $f; error "$file:$n: not 'point figure value': $line" }
        lassign $line pt name val
        if {$name eq "__error__" || [env::finite $val]} {
            if {$name eq "__error__" && [dict exists $res $pt __error__]} { set val "[dict get $res $pt __error__]; $val" }
            dict set res $pt $name $val
        } else {
            set why [notfinite $name $val]
            if {[dict exists $res $pt __error__]} { set why "[dict get $res $pt __error__]; $why" }
            dict set res $pt __error__ $why
        }
    }
    close $f
    return $res
}

# One hand-analysis figure: run/<block>/hand/<bench>.res, point "hand" (an error names the
# file and the script that writes it when it is missing).
proc ngspice::hand {block name {bench hand}} {
    set file [file join $env::run $block hand $bench.res]
    if {![file exists $file]} { error "no $file: run $block/$bench.tcl (make hand)" }
    set res [load $file]
    if {![dict exists $res hand $name]} { error "no $name in $file" }
    return [dict get $res hand $name]
}
