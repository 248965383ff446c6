# make test: in a fresh run root ($HL_RUN, default run/test; nothing a previous run left is
# reused) runs
#   1. the benches at the CI points (tests/benches.tcl: every bench a spec row reads,
#      schematic and extracted, typical + both CI extremes + 5 Monte Carlo seeds),
#   2. every tests/cases/*_test.tcl, printing its output and time,
#   3. the unmet gate (lib/unmet.tcl): every spec row of every block on those results against
#      the unmet list (unmet.tcl); it prints the list and its count,
# then the time of each part and the closing line, the sum of every "N passed, M failed".
# A test or the gate counts by the LAST such line it prints (a child's summary printed inside
# its output comes earlier); one that prints none, or exits non-zero with no failure counted,
# counts as one failure; the benches count one failure when they exit non-zero.
# Exit 1 on any failure; exit 2 on an argument that is neither an option nor a test's name.
#   tclsh tests/run.tcl ?-keep 1? ?NAME_test ...?   (-keep 1: do not clear the run root first)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tests [lsort [glob -nocomplain -directory [file join $here cases] *_test.tcl]]
array set opt {-keep 0}
set only {}
# refused: an unknown option or a name of no tests/cases/*_test.tcl (it would select no test
# and pass on nothing)
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {[info exists opt($a)] && $i + 1 < [llength $argv]} { set opt($a) [lindex $argv [incr i]]; continue }
    if {[file join $here cases $a.tcl] ni $tests} {
        puts stderr "tests/run.tcl: '$a' is neither -keep 1 nor a test of tests/cases (NAME_test)"
        puts stderr "usage: tclsh tests/run.tcl ?-keep 1? ?NAME_test ...?"
        exit 2
    }
    lappend only $a
}
if {![info exists env(HL_RUN)] || $env(HL_RUN) eq ""} { set env(HL_RUN) [file join $root run test] }
source [file join $root lib env.tcl]
# cleared only when it is ours: below run/ or marked by an earlier make test
if {!$opt(-keep) && [file exists $env::run]} {
    if {![string match [file join $root run]/* $env::run] && ![file exists [file join $env::run .hl_run]]} {
        puts stderr "tests/run.tcl: HL_RUN=$env::run is neither below run/ nor an earlier test run root: not cleared"; exit 2
    }
    file delete -force $env::run
}
file mkdir $env::run
close [open [file join $env::run .hl_run] w]
set tclsh [env::tclsh]
set pass 0; set fail 0
set times {}
set tall [clock milliseconds]

# run one part (a child tclsh), its output printed as it comes (STREAM 1) or kept for later;
# returns {exit-code output seconds}
proc part {name stream args} {
    global times tclsh
    set t0 [clock milliseconds]
    puts "== $name"; flush stdout
    set ch [open "|[list $tclsh {*}$args] 2>@1" r]
    set out ""
    while {[gets $ch line] >= 0} {
        if {$stream} { puts $line; flush stdout }
        append out $line \n
    }
    set code [catch {close $ch}]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend times $name $dt
    return [list $code [string trimright $out] $dt]
}
# A part's count {passed failed}: its LAST "N passed, M failed" line; refused (one failure):
# no such line (a part that ran no check, even with exit 0), and a non-zero exit that counted
# no failure.
proc count {code out} {
    set all [regexp -all -inline {(?n)^(\d+) passed, (\d+) failed$} $out]
    if {![llength $all]} { return {0 1} }
    lassign [lrange $all end-2 end] - p f
    if {$code && $f == 0} { incr f }
    return [list $p $f]
}
# add a part's count; the benches (NEEDLINE 0) print no such line: they count by exit code
proc tally {name code out dt {needline 1}} {
    global pass fail
    if {$needline} {
        lassign [count $code $out] p f
        incr pass $p; incr fail $f
    } elseif {$code} { incr fail }
    puts "== $name: [expr {$code ? "FAILED" : "ok"}] ([format %.1f $dt] s)"; flush stdout
}

# 1. benches at the CI points (a failed stage is one failure; the gate then reports MISSING)
lassign [part benches 1 [file join $here benches.tcl]] code out dt
tally benches $code $out $dt 0

# 2. the tests
foreach t $tests {
    set n [file rootname [file tail $t]]
    if {[llength $only] && $n ni $only} continue
    lassign [part [file tail $t] 1 $t] code out dt
    tally [file tail $t] $code $out $dt
}

# 3. the unmet gate (printed last: the unmet list and its count before the closing line)
lassign [part "unmet gate" 0 [file join $root lib unmet.tcl] -set ci] code gate dt
set total [expr {([clock milliseconds] - $tall) / 1000.0}]
puts "\n== times (s)"
foreach {n dt} $times { puts [format "   %-28s %8.1f" $n $dt] }
puts [format "   %-28s %8.1f  (%.1f min)" total $total [expr {$total / 60.0}]]
puts ""
puts "== unmet gate ([expr {$code ? "FAILED" : "ok"}], [format %.1f $dt] s)"
lassign [count $code $gate] p f
incr pass $p; incr fail $f
# the gate's own count line (its last) gives way to the closing line
set ix [regexp -all -inline -indices {(?n)^\d+ passed, \d+ failed$} $gate]
if {[llength $ix]} { set gate [string replace $gate {*}[lindex $ix end] ""] }
puts [string trimright $gate]
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]
