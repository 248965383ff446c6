# Run stamps: which run made a results file. Beside each run/<block>/<view>/<bench>.res a
# <bench>.stamp, written when the run starts (ngspice::run for the simulation benches, one call
# in each hand-analysis script): one line, a Tcl dict with the keys
#   commit   short HEAD sha of the project tree, "+local" appended when `git status --porcelain`
#            shows changes to tracked files; "unknown" outside git (or when the project folder is
#            not the top of its git tree)
#   command  the script and its argv as run (paths below the project root made relative)
#   set      the point set: a named set of lib/corners.tcl (typ, ci, layout, full), "hand" for
#            a hand analysis, else the points; "seeds a..b" appended for Monte Carlo
#   date     UTC start of the run, YYYY-MM-DDTHH:MM:SSZ
# stamp::read refuses (error) a missing stamp and any other content; readers (lib/datasheet.tcl)
# never put HEAD in place of a stamp that is missing.
source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval stamp {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable keys {commit command set date}
    # stamps written by this process (stamp::once): normalized path -> 1
    variable done [dict create]
}

# git in DIR: its output, or an error on a non-zero exit (its stderr dropped); no optional
# index lock, so that parallel runs (core/bench.tcl's children) never contend for it
proc stamp::git {dir args} { exec git --no-optional-locks -C $dir {*}$args 2>/dev/null }
# a folder with every symbolic link resolved (the last component too)
proc stamp::real {dir} { file dirname [file normalize [file join $dir __]] }

# The commit of the project tree ROOT (default: the tree this file is in).
proc stamp::commit {{root ""}} {
    if {$root eq ""} { set root $stamp::root }
    set root [real $root]
    if {[catch {git $root rev-parse --show-toplevel} top] || [real $top] ne $root} { return unknown }
    if {[catch {git $root rev-parse --short HEAD} c] || ![regexp {^[0-9a-f]{7,40}$} $c]} { return unknown }
    if {[catch {git $root status --porcelain --untracked-files=no} st]} { return unknown }
    if {[string trim $st] ne ""} { append c +local }
    return $c
}

# The command this process runs: tclsh, the script, its argv (the root's paths made relative;
# an argument with blanks or quotes in single quotes).
proc stamp::command {} {
    variable root
    if {![info exists ::argv0]} { return "tclsh (interactive)" }
    set out [list tclsh]
    foreach a [linsert $::argv 0 [file normalize $::argv0]] {
        set a [string map [list $root/ ""] [string map {\n " " \r " "} $a]]
        if {$a eq "" || [regexp {[\s'"$\\;&|<>(){}\[\]*?]} $a]} { set a "'[string map {' '\\''} $a]'" }
        lappend out $a
    }
    return [join $out " "]
}

# Name of a point set: the named set of lib/corners.tcl holding exactly POINTS, else the points;
# SEEDS appended ("seeds 1..30", or the list when not consecutive).
proc stamp::setname {points {seeds {}}} {
    set name [join $points " "]
    foreach s {typ ci layout full} {
        if {[lsort $points] eq [lsort [corners::set_of $s]]} { set name $s; break }
    }
    if {[llength $seeds]} {
        set a [lindex $seeds 0]; set b [lindex $seeds end]
        set run [expr {[string is integer -strict $a] && [string is integer -strict $b] && [llength $seeds] == $b - $a + 1}]
        if {$run} { for {set i 0} {$i < [llength $seeds]} {incr i} { if {[lindex $seeds $i] != $a + $i} { set run 0; break } } }
        append name " seeds " [expr {$run ? "$a..$b" : [join $seeds ,]}]
    }
    return $name
}

# Write FILE (one dict line) for a run of point set SET started now; returns the dict.
proc stamp::write {file set} {
    set d [dict create commit [commit] command [command] set [string map {\n " "} $set] \
        date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1]]
    file mkdir [file dirname $file]
    set tmp $file.[pid].tmp
    set fh [open $tmp w]; puts $fh $d; close $fh
    file rename -force $tmp $file
    return $d
}

# stamp::write, the first time this process stamps FILE only (a bench that calls ngspice::run
# several times for one results file keeps the stamp of its start); "" when it did not write.
proc stamp::once {file set} {
    variable done
    set k [file normalize $file]
    if {[dict exists $done $k]} { return "" }
    dict set done $k 1
    return [write $file $set]
}

# The stamp in FILE as a dict; an error when it is missing or is not exactly one line holding
# the four keys once each with a well-formed value.
proc stamp::read {file} {
    variable keys
    if {![file isfile $file]} { error "no stamp $file" }
    set fh [open $file r]; set t [::read $fh]; close $fh
    set line [string trimright $t \n]
    set bad "garbled stamp $file"
    if {$line eq "" || [string first \n $line] >= 0} { error "$bad: not one line" }
    if {![string is list $line] || [llength $line] != 2 * [llength $keys]} { error "$bad: not a dict of [join $keys {, }]" }
    foreach {k v} $line {
        if {$k ni $keys} { error "$bad: unknown key '$k'" }
        if {[info exists seen($k)]} { error "$bad: key '$k' twice" }
        set seen($k) 1
        if {[string trim $v] eq ""} { error "$bad: empty $k" }
    }
    set d [dict create {*}$line]
    if {![regexp {^([0-9a-f]{7,40}(\+local)?|unknown)$} [dict get $d commit]]} { error "$bad: commit '[dict get $d commit]'" }
    # a date that clock would roll over (month 13, day 40) is not one
    set fmt %Y-%m-%dT%H:%M:%SZ
    if {![regexp {^\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ$} [dict get $d date]] || [catch {clock scan [dict get $d date] -format $fmt -gmt 1} t]
        || [clock format $t -format $fmt -gmt 1] ne [dict get $d date]} { error "$bad: date '[dict get $d date]'" }
    return $d
}

# A bench that merges a second run's results (its Monte Carlo seeds) into its main results file:
# the main stamp's set gains the other's ("ci, typ seeds 1..5", with the other's commit when it
# differs), commit, command and date stay the main run's, and the other's stamp goes with its file.
proc stamp::merge {main other} {
    set a [read $main]; set b [read $other]
    set extra [expr {[dict get $a commit] eq [dict get $b commit] ? "" : " (at commit [dict get $b commit])"}]
    dict set a set "[dict get $a set], [dict get $b set]$extra"
    set fh [open $main.[pid].tmp w]; puts $fh $a; close $fh
    file rename -force $main.[pid].tmp $main
    file delete $other
    return $a
}

# The stamp file of a results file: <bench>.res -> <bench>.stamp
proc stamp::of {resfile} { return [file rootname $resfile].stamp }
