# The unmet list and its gate.
#
# unmet.tcl (project root) is the ONE list of spec figures not yet met: one line per
# (row, view, point) that fails at the CI points, point "mc" for a row's Monte Carlo seeds
# (listed when any seed fails), and a named engineering reason:
#     reason NAME TEXT
#     unmet ROW VIEW POINT REASON
# Limits, brief figures and measured values are never typed here: they come from the block's
# spec table and from the run's results.
#
# The gate (spec::check on every block's table over the run's results, then unmet::gate):
#   a row x view x point that FAILs and is not listed            -> UNLISTED (gate fails)
#   a listed entry that now PASSes                                -> STALE    (gate fails)
#   a row x view x point with no figure (MISSING), listed or not  -> MISSING  (gate fails)
#   an entry naming no checked row x view x point, or no reason   -> INVALID  (gate fails)
#   a failing, listed entry                                       -> UNMET    (printed, passes)
#
# Usage: tclsh lib/unmet.tcl ?-set ci? ?-views {hand sch pex}? ?-results ROOT (default the run
#          root)? ?-list FILE (default unmet.tcl)? ?-blocks {ota filter tuning}? ?-md FILE?
#          ?-release 1? ?-tables {BLOCK FILE ...} (spec tables other than <block>/spec.tcl, for tests)?
#          ?-draft 1? (also print an `unmet` line, reason TODO, for each UNLISTED row: a start
#          for the list, whose reasons a designer then writes)
#   Prints each block's spec check, the gate's verdicts, then the unmet list with its count;
#   last line "N passed, M failed" (N: row x view x point outcomes the gate accepts, M: those
#   it rejects); exit 1 when M > 0. -md writes the list as markdown (UNMET.md).
#   -release 1: exit 1, saying how many rows the list holds, while it holds any (make release).
source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] spec.tcl]

namespace eval unmet {
    variable entries {}
    variable reasons {}
}

# The list: dict "row view point" -> reason name; reasons: dict name -> text.
proc unmet::load {file} {
    variable entries; variable reasons
    set entries [dict create]; set reasons [dict create]
    set i [interp create -safe]
    $i alias reason unmet::_reason
    $i alias unmet unmet::_entry
    set fh [open $file]; set txt [read $fh]; close $fh
    $i eval $txt
    interp delete $i
    return [list $entries $reasons]
}
proc unmet::_reason {name text} { variable reasons; dict set reasons $name $text }
proc unmet::_entry {row view point reason} {
    variable entries
    set k [list $row $view $point]
    if {[dict exists $entries $k]} { error "unmet list: $k listed twice" }
    dict set entries $k $reason
}

# Blocks with a spec table: <block>/spec.tcl under the project root (lib/spec.tcl is the
# checker itself).
proc unmet::blocks {} {
    lsort [lmap f [glob -directory $env::root */spec.tcl] {
        set b [file tail [file dirname $f]]; expr {$b eq "lib" ? [continue] : $b} }]
}

# Outcomes (spec::outcomes entries) folded to gate keys: PVT and hand points as they are, the
# seeds of an mc row into one "mc" key: FAIL when any seed fails, MISSING when any has no
# figure, the value the seed nearest (or furthest past) a limit.
proc unmet::fold {outcomes rows} {
    set out [dict create]
    foreach o $outcomes {
        lassign $o row view kind pt status v
        if {$kind ne "mc"} { dict set out [list $row $view $pt] [list $status $v]; continue }
        set k [list $row $view mc]
        if {![dict exists $out $k]} { dict set out $k [list PASS -] }
        lassign [dict get $out $k] st0 v0
        set rank [dict create PASS 0 FAIL 1 MISSING 2]
        if {[dict get $rank $status] > [dict get $rank $st0]} { set st0 $status }
        if {$v ne "-" && ($v0 eq "-" || [spec::margin [dict get $rows $row] $v] < [spec::margin [dict get $rows $row] $v0])} { set v0 $v }
        dict set out $k [list $st0 $v0]
    }
    return $out
}

# Gate: OUT (fold) against ENTRIES; returns dict verdict -> list of {key status value}.
proc unmet::gate {out entries reasons} {
    set v [dict create OK {} UNMET {} UNLISTED {} STALE {} MISSING {} INVALID {}]
    dict for {k sv} $out {
        lassign $sv st val
        set listed [dict exists $entries $k]
        switch -- $st {
            PASS    { dict lappend v [expr {$listed ? "STALE" : "OK"}] [list $k $st $val] }
            FAIL    { dict lappend v [expr {$listed ? "UNMET" : "UNLISTED"}] [list $k $st $val] }
            MISSING { dict lappend v MISSING [list $k $st $val] }
        }
    }
    dict for {k r} $entries {
        if {![dict exists $out $k]} { dict lappend v INVALID [list $k "no such row x view x point in this run" -] ; continue }
        if {![dict exists $reasons $r]} { dict lappend v INVALID [list $k "reason '$r' not defined" -] }
    }
    return $v
}

# One line of the list: row view point measured limit brief margin reason.
proc unmet::line {rows k val reason} {
    lassign $k row view pt
    set r [dict get $rows $row]
    set m [expr {$val eq "-" ? "-" : [format %.3g [spec::margin $r $val]]}]
    set vv [expr {$val eq "-" ? "-" : [format %.4g $val]}]
    return [list $row $view $pt $vv "[spec::limit_text $r] [dict get $r -unit]" [dict get $r -brief] $m $reason]
}

proc unmet::main {argv} {
    array set o [list -set ci -views {hand sch pex} -results $env::run -list [file join $env::root unmet.tcl] \
        -blocks [blocks] -md "" -release 0 -tables {} -draft 0]
    foreach {k val} $argv {
        if {![info exists o($k)]} { puts stderr "lib/unmet.tcl: unknown option $k"; return 2 }
        set o($k) $val
    }
    lassign [load $o(-list)] entries reasons
    if {$o(-release)} {
        set n [dict size $entries]
        if {$n} { puts "release refused: the unmet list ($o(-list)) holds $n row(s)"; return 1 }
        puts "release: the unmet list is empty"; return 0
    }
    set rows [dict create]
    set spec::outcomes {}
    set tables [dict create]
    foreach b $o(-blocks) { dict set tables $b [file join $env::root $b spec.tcl] }
    if {[dict size $o(-tables)]} { set tables $o(-tables) }
    dict for {b tab} $tables {
        puts "== spec check: $b (views $o(-views), set $o(-set))"
        spec::check $tab [file join $o(-results) $b] $o(-views) $o(-set)
        set rows [dict merge $rows [spec::load $tab]]
    }
    # an entry of a block not checked here is not judged
    set entries [dict filter $entries script {k r} { expr {[dict exists $rows [lindex $k 0]]} }]
    set v [gate [fold $spec::outcomes $rows] $entries $reasons]
    set bad 0
    foreach what {UNLISTED STALE MISSING INVALID} why {
        "fails and is not on the unmet list (fix it, or list it with its reason)"
        "is on the unmet list but passes now (remove the entry)"
        "has no figure"
        "is an unmet entry the run cannot judge"} {
        foreach e [dict get $v $what] {
            lassign $e k st val
            puts "GATE $what: [join $k { }] $why ([expr {$val eq "-" ? $st : [format %.4g $val]}])"
            incr bad
        }
    }
    puts "\nreasons of the unmet list:"
    dict for {r t} $reasons { puts "  $r: $t" }
    if {$o(-draft)} {
        puts "\ndraft entries (UNLISTED):"
        foreach e [dict get $v UNLISTED] { lassign $e k st val; puts "unmet [join $k { }] TODO ;# [format %.4g $val]" }
    }
    set list [lsort -index 0 [dict get $v UNMET]]
    set fmt "%-20s %-4s %-13s %10s %16s %-34s %9s %s"
    set n [llength $list]
    puts "\n== unmet list ($o(-list)): $n row(s) failing at the CI points, each listed with its reason"
    puts [format $fmt row view point measured limit brief margin reason]
    set md "| row | view | point | measured | limit | brief | margin | reason |\n|---|---|---|---|---|---|---|---|\n"
    foreach e $list {
        lassign $e k st val
        set l [line $rows $k $val [dict get $entries $k]]
        lassign $l row view pt vv lim br m rn
        puts [format $fmt $row $view $pt $vv $lim [string range $br 0 33] $m $rn]
        append md "| $row | $view | $pt | $vv | $lim | $br | $m | $rn |\n"
    }
    puts "unmet list: $n row(s)"
    if {$o(-md) ne ""} {
        set t "# Unmet list\n\nGenerated by `tclsh lib/unmet.tcl -md UNMET.md` from the run of `make test` (set `$o(-set)`, views\n"
        append t "[join $o(-views) {, }]) at commit [commit] on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]; the list itself is\n"
        append t "unmet.tcl, measured values are that run's. $n row(s); no release while it holds one.\n\n$md\n## Reasons\n\n"
        dict for {r tx} $reasons { append t "- **$r**: $tx\n" }
        set fh [open $o(-md) w]; puts -nonewline $fh $t; close $fh
    }
    set ok [expr {[llength [dict get $v OK]] + $n}]
    puts "$ok passed, $bad failed"
    return [expr {$bad > 0}]
}

proc unmet::commit {} {
    if {[catch {exec git -C $env::root rev-parse --short HEAD} c]} { return unknown }
    return $c
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { exit [unmet::main $argv] }
