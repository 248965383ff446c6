# The unmet list and its gate.
#
# unmet.tcl (project root) is the ONE list of everything not built, not met or failing, each
# entry with its engineering reason or what it waits for (lib/unmet_list.tcl describes every
# kind): rows failing at the CI points (unmet), the full run's misses off them (fullrun), rows
# without their extracted view (noview), failing test cases (case), parts of the requirement not
# built (unbuilt), damages the sign-off does not catch (hole), requirements not met by choice
# (deviation). It also names the blocks whose spec tables the gate checks (blocks) and the
# committed datasheets of the full run (datasheet). Limits, requirement figures and measured
# values are never typed here: they come from the spec tables, the run and the datasheets.
#
# The gate (spec::check on every listed block's table over the run's results, then each kind):
#   a figure that FAILs and is not listed; a table not on the blocks list   -> UNLISTED (fails)
#   a listed entry that passes now, or whose awaited part has arrived       -> STALE    (fails)
#   a figure, table, datasheet, section, test result that is missing or
#   cannot be parsed; a listed case its test never reached                  -> MISSING  (fails)
#   an entry naming no row/view/point, no defined reason, a malformed one   -> INVALID  (fails)
#   a listed entry that still holds                                          -> UNMET    (printed)
# Rows of the live run are judged at the run's points; the datasheets' figures off the CI points
# (lib/unmet_full.tcl) against today's tables; at -set full a failing live figure off the CI
# points may be covered by a fullrun entry too.
#
# Usage: tclsh lib/unmet.tcl ?-set ci? ?-views {hand sch pex}? ?-results ROOT (default the run
#          root; test cases are read from ROOT/tests/cases)? ?-list FILE (default unmet.tcl)?
#          ?-root DIR (the project tree: tables, datasheets, awaited files; default this one)?
#          ?-cases DIR (the test cases' results; default ROOT/tests/cases: `make`'s full run
#          reads those of the last `make test`, run/test/tests/cases)?
#          ?-md FILE? ?-release 1? ?-draft 1? (also print an `unmet` line, reason TODO, for each
#          UNLISTED row: a start for the list, whose reasons a designer then writes)
#   Prints each block's spec check, the gate's verdicts (GATE ...), then the list by kind with
#   its counts; last line "N passed, M failed" (N: row outcomes and listed entries the gate
#   accepts, M: what it rejects); exit 1 when M > 0. -md writes the list as markdown (UNMET.md).
#   -release 1: the whole gate, then exit 1 while it fails or the list holds any entry (make release).
source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] unmet_list.tcl]
source [file join [file dirname [info script]] unmet_full.tcl]
source [file join [file dirname [info script]] unmet_items.tcl]
source [file join [file dirname [info script]] datasheet.tcl]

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

# One line of the list: row view point measured limit requirement margin reason.
proc unmet::line {rows k val reason} {
    lassign $k row view pt
    set r [dict get $rows $row]
    set m [expr {$val eq "-" ? "-" : [format %.3g [spec::margin $r $val]]}]
    set vv [g4 $val]
    return [list $row $view $pt $vv "[spec::limit_text $r] [dict get $r -unit]" [dict get $r -requirement] $m $reason]
}

proc unmet::main {argv} {
    variable items; variable blocklist; variable hasblocks; variable sheets; variable problems; variable kinds
    array set o [list -set ci -views {hand sch pex} -results $env::run -list [file join $env::root unmet.tcl] \
        -root $env::root -md "" -release 0 -draft 0 -cases ""]
    if {[llength $argv] % 2} { puts stderr "lib/unmet.tcl: options come in pairs ($argv)"; return 2 }
    foreach {k val} $argv {
        if {![info exists o($k)]} { puts stderr "lib/unmet.tcl: unknown option $k"; return 2 }
        set o($k) $val
    }
    if {[catch {load $o(-list)} err]} { puts "GATE MISSING: $err\n0 passed, 1 failed"; return 1 }
    lassign [list $unmet::entries $unmet::reasons] entries reasons
    set bad [lmap p $problems { list INVALID "[lindex $p 0] [lindex $p 1]" [lindex $p 2] }]
    lassign [check_blocks $o(-root) $blocklist $hasblocks] tables b
    lappend bad {*}$b
    set rows [dict create]
    set spec::outcomes {}
    dict for {b tab} $tables {
        puts "== spec check: $b (views $o(-views), set $o(-set))"
        if {[catch {spec::check $tab [file join $o(-results) $b] $o(-views) $o(-set)} err]} {
            lappend bad [list MISSING "block $b" "its table $b/spec.tcl cannot be checked: $err"]; continue
        }
        set rows [dict merge $rows [spec::load $tab]]
    }
    set v [gate [fold $spec::outcomes $rows] $entries $reasons]
    # a failing live figure off the CI points (a full-set run) may be covered by a fullrun entry
    set ci [concat hand [corners::set_of ci]]
    set live [dict create]
    foreach e [dict get $v UNLISTED] {
        lassign $e k st val
        if {[lindex $k 2] ni [concat $ci mc]} { dict set live $k $val } else { lappend keep $e }
    }
    if {[dict size $live]} { dict set v UNLISTED [expr {[info exists keep] ? $keep : {}}] }
    foreach what {UNLISTED STALE MISSING INVALID} why {
        "fails and is not on the unmet list (fix it, or list it with its reason)"
        "is on the unmet list but passes now (remove the entry)"
        "has no figure"
        "is an unmet entry the run cannot judge"} {
        foreach e [dict get $v $what] {
            lassign $e k st val
            lappend bad [list $what "unmet [join $k { }]" "$why ([expr {$val eq "-" ? $st : [g4 $val]}])"]
        }
    }
    if {$o(-cases) eq ""} { set o(-cases) [file join $o(-results) tests cases] }
    set res [case_results $o(-cases)]
    set acc [dict create]
    lassign [fullrun $o(-root) $rows $sheets [dict get $items fullrun] $reasons $live] l b; dict set acc fullrun $l; lappend bad {*}$b
    lassign [check_noview $rows [dict get $items noview] $reasons] l b; dict set acc noview $l; lappend bad {*}$b
    lassign [check_cases $res [dict get $items case] $reasons] l b; dict set acc case $l; lappend bad {*}$b
    foreach k {unbuilt hole} {
        lassign [check_waits $o(-root) $rows $res [dict get $items $k]] l b; dict set acc $k $l; lappend bad {*}$b
    }
    lassign [check_deviations $o(-root) [dict get $items deviation]] l b; dict set acc deviation $l; lappend bad {*}$b
    foreach e $bad { lassign $e what k why; puts "GATE $what: $k: $why" }

    puts "\nreasons of the unmet list:"
    dict for {r t} $reasons { puts "  $r: $t" }
    if {$o(-draft)} {
        puts "\ndraft entries (UNLISTED):"
        foreach e [dict get $v UNLISTED] { lassign $e k st val; puts "unmet [join $k { }] TODO ;# [g4 $val]" }
    }
    lassign [report $o(-list) $rows $entries [lsort -index 0 [dict get $v UNMET]] $acc] txt md
    puts $txt
    set counts [lmap k $kinds { format "%s %d" $k [llength [dict get $items $k]] }]
    set n [count]
    puts "unmet list: $n entries ([join $counts {, }])"
    if {$o(-md) ne ""} {
        # where the measured values come from: the stamps of the results read (lib/stamp.tcl),
        # never HEAD at the time UNMET.md is written
        # (the results the spec check read: each checked block's views)
        set read {}
        dict for {b -} $tables { foreach view $o(-views) { lappend read {*}[glob -nocomplain -directory [file join $o(-results) $b $view] *.res] } }
        set runs [datasheet::runs [lsort $read]]
        set t "# Unmet list\n\nGenerated by `tclsh lib/unmet.tcl -md UNMET.md` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1] from the results of\n"
        append t "`make test` (set `$o(-set)`, views [join $o(-views) {, }]). [dict get $runs head] The list itself is\n"
        append t "unmet.tcl; measured values are that run's (\"Runs\" below) and the full-run datasheets'.\n$n entries ([join $counts {, }]); no release while it holds one.\n\n$md\n## Reasons\n\n"
        dict for {r tx} $reasons { append t "- **$r**: $tx\n" }
        append t "\n[dict get $runs table]"
        set fh [open $o(-md) w]; puts -nonewline $fh $t; close $fh
    }
    set ok [expr {[llength [dict get $v OK]] + [llength [dict get $v UNMET]]}]
    dict for {k l} $acc { incr ok [llength $l] }
    set nbad [llength $bad]
    if {$o(-release)} {
        if {$nbad} { puts "release refused: the unmet gate fails ($nbad)" } elseif {$n} {
            puts "release refused: the unmet list ($o(-list)) holds $n entries ([join $counts {, }])"
        } else { puts "release: the gate passes and the unmet list is empty" }
        incr nbad [expr {$n > 0}]
    }
    puts "$ok passed, $nbad failed"
    return [expr {$nbad > 0}]
}

# The printed list and its markdown, kind by kind: {text markdown}
proc unmet::report {file rows entries unmet acc} {
    set fmt "%-20s %-4s %-13s %10s %16s %-34s %9s %s"
    set txt "\n== unmet list ($file)\n\n-- unmet: [llength $unmet] row(s) failing at the CI points, each with its reason\n"
    append txt [format $fmt row view point measured limit requirement margin reason]\n
    set md "## Rows failing at the CI points ([llength $unmet])\n\n| row | view | point | measured | limit | requirement | margin | reason |\n|---|---|---|---|---|---|---|---|\n"
    foreach e $unmet {
        lassign $e k st val
        lassign [line $rows $k $val [dict get $entries $k]] row view pt vv lim br m rn
        append txt [format $fmt $row $view $pt $vv $lim [string range $br 0 33] $m $rn]\n
        append md "| $row | $view | $pt | $vv | $lim | $br | $m | $rn |\n"
    }
    set heads {fullrun "Full-run misses off the CI points (the committed datasheets, judged against today's tables)"
        noview "Rows without a view" case "Failing test cases" unbuilt "Parts of the requirement not built yet"
        hole "Damages the sign-off does not catch yet" deviation "Requirements not met by choice"}
    foreach {kind head} $heads {
        set l [dict get $acc $kind]
        append txt "\n-- $kind: [llength $l] ($head)\n"
        append md "\n## $head ([llength $l])\n\n"
        foreach a $l {
            lassign $a e info
            set id [dict get $e id]
            switch -- $kind {
                fullrun {
                    lassign $id row view pat
                    set r [dict get $rows $row]
                    set nf 0; set nm 0; set worst {}; set runs {}; set pts {}
                    foreach c $info {
                        lassign $c k st val where
                        if {$st eq "FAIL"} { incr nf } else { incr nm }
                        lappend pts "[lindex $k 2] [g4 $val]"
                        if {$where ni $runs} { lappend runs $where }
                        if {$val ne "-" && ($worst eq {} || [spec::margin $r $val] < [spec::margin $r [lindex $worst 1]])} { set worst [list [lindex $k 2] $val] }
                    }
                    set w [expr {$worst eq {} ? "no figure" : "worst [g4 [lindex $worst 1]] [dict get $r -unit] at [lindex $worst 0]"}]
                    set s "fullrun $row $view $pat: $nf FAIL, $nm MISSING; $w (limit [spec::limit_text $r] [dict get $r -unit]); [dict get $e reason]; run [join $runs {; }]"
                    append txt "$s\n"
                    append md "- `fullrun $row $view $pat` ([dict get $e reason]): $nf FAIL, $nm MISSING; $w (limit [spec::limit_text $r] [dict get $r -unit]); run [join $runs {; }]. Points: [join $pts {, }]\n"
                }
                noview - case {
                    append txt "$kind [join $id { }]: $info; [dict get $e reason]\n"
                    append md "- `$kind [join $id { }]` ([dict get $e reason]): $info\n"
                }
                unbuilt - hole {
                    append txt "$kind $id (issue [dict get $e issue]; stale when [dict get $e until]): [dict get $e text]\n"
                    append md "- `$kind $id` (issue [dict get $e issue]; stale when `[dict get $e until]`): [dict get $e text]\n"
                }
                deviation {
                    append txt "deviation $id: [dict get $e text] (cites $info)\n"
                    append md "- `deviation $id`: [dict get $e text] (cites $info)\n"
                }
            }
        }
    }
    return [list $txt $md]
}

# a value as printed (4 significant figures; "-" stays)
proc unmet::g4 {v} { if {$v eq "-"} { return - }; return [format %.4g $v] }

# run as a script: a crash of the gate itself is a failure with its message, never a silent exit
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {unmet::main $argv} code]} {
        puts "GATE MISSING: the unmet gate crashed: $code\n[lindex [split $::errorInfo \n] end]\n0 passed, 1 failed"
        set code 1
    }
    exit $code
}
