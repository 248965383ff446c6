# The unmet list (unmet.tcl at the project root) read into the namespace unmet. The file is Tcl
# run in a safe interpreter whose only commands are these (a wrong argument count or any other
# command makes the whole list unreadable, which the gate reports as a failure):
#   reason NAME TEXT                 an engineering reason that entries name
#   blocks {BLOCK ...}               the blocks whose <block>/spec.tcl the gate checks
#   datasheet NAME FILE {SECTION ...} a committed datasheet of the full run and the sections
#                                    (heading prefixes) that hold its per-point lines
#   unmet ROW VIEW POINT REASON      a row failing at a CI point (POINT "mc": any CI seed)
#   points NAME {POINT ...}          a named set of points, for fullrun entries
#   fullrun ROW VIEW POINTS REASON   failing or missing full-run figures off the CI points;
#                                    POINTS a named set, pvt / mc (any PVT point / any seed) or
#                                    a glob over point names; the first entry that takes a figure
#                                    covers it
#   noview ROW VIEW REASON           a row without its VIEW (e.g. pex: no extracted view yet)
#   case TEST ID REASON              a test case (test::ok -id ID in tests/cases/TEST.tcl) that fails
#   unbuilt ID ISSUE UNTIL TEXT      a part of the requirement not built yet (cell, row, block, test case)
#   hole ID ISSUE UNTIL TEXT         a damage that the sign-off does not catch yet
#   deviation ID CITE TEXT           a requirement the design does not meet by choice, with the
#                                    analysis CITE = {FILE TEXT}: FILE must still say TEXT
# ISSUE: the open issue that builds it (a number) or "-" (no open issue; TEXT says what would).
# UNTIL, what makes the entry stale (it then fails the gate until the list is brought up to date):
#   {file GLOB ?TEXT?}   a file matching GLOB under the project root exists (and holds TEXT)
#   {gone PATH}          PATH no longer exists (e.g. the code it waits to replace was retired)
#   {case ID}            a test of the run records a case with that ID (pass or fail)
#   {row PATTERN}        a spec table holds a row matching PATTERN
namespace eval unmet {
    variable entries {}; variable reasons {}; variable items {}; variable blocklist {}
    variable sheets {}; variable problems {}; variable hasblocks 0; variable pointsets {}
    variable kinds {unmet fullrun noview case unbuilt hole deviation}
}

# Returns {entries reasons} (entries: dict "row view point" -> reason, as before); the other
# kinds go to unmet::items (dict kind -> list of entry dicts, each with key "id"), the blocks to
# unmet::blocklist, the datasheets to unmet::sheets, malformed entries to unmet::problems
# ({kind id message}). Errors when the file cannot be read or run.
proc unmet::load {file} {
    variable entries; variable reasons; variable items; variable blocklist; variable sheets
    variable problems; variable hasblocks; variable kinds; variable pointsets
    set entries [dict create]; set reasons [dict create]; set blocklist {}; set sheets {}
    set problems {}; set hasblocks 0; set pointsets [dict create]
    set items [dict create]
    foreach k $kinds { dict set items $k {} }
    set i [interp create -safe]
    foreach c {reason blocks datasheet points unmet fullrun noview case unbuilt hole deviation} {
        $i alias $c unmet::_$c
    }
    if {[catch {open $file} fh]} { interp delete $i; error "unmet list $file: $fh" }
    set txt [read $fh]; close $fh
    set code [catch {$i eval $txt} msg]
    interp delete $i
    if {$code} { error "unmet list $file: $msg" }
    return [list $entries $reasons]
}

proc unmet::_reason {name text} {
    variable reasons
    if {[dict exists $reasons $name]} { _problem reason $name "reason defined twice" }
    if {[string trim $text] eq ""} { _problem reason $name "empty reason text" }
    dict set reasons $name $text
}
proc unmet::_blocks {list} {
    variable blocklist; variable hasblocks
    if {$hasblocks} { _problem blocks - "blocks given twice" }
    set hasblocks 1; set blocklist $list
}
proc unmet::_datasheet {name file sections} {
    variable sheets
    if {![llength $sections]} { _problem datasheet $name "no section named" }
    lappend sheets [dict create id $name file $file sections $sections]
}
proc unmet::_points {name list} {
    variable pointsets
    if {[dict exists $pointsets $name] || $name in {pvt mc}} { _problem points $name "point set defined twice" }
    if {![llength $list]} { _problem points $name "empty point set" }
    dict set pointsets $name $list
}
proc unmet::_problem {kind id msg} { variable problems; lappend problems [list $kind $id $msg] }
# one entry of KIND with fields F (dict); the key K must be unique within the kind
proc unmet::_add {kind k f} {
    variable items
    foreach e [dict get $items $kind] {
        if {[dict get $e id] eq $k} { _problem $kind $k "listed twice"; return }
    }
    dict lappend items $kind [dict merge $f [dict create id $k kind $kind]]
}
proc unmet::_unmet {row view point reason} {
    variable entries
    set k [list $row $view $point]
    if {[dict exists $entries $k]} { _problem unmet $k "listed twice"; return }
    dict set entries $k $reason
    _add unmet $k [dict create row $row view $view point $point reason $reason]
}
proc unmet::_fullrun {row view points reason} {
    _add fullrun [list $row $view $points] [dict create row $row view $view points $points reason $reason]
}
proc unmet::_noview {row view reason} {
    _add noview [list $row $view] [dict create row $row view $view reason $reason]
}
proc unmet::_case {test id reason} {
    _add case [list $test $id] [dict create test $test case $id reason $reason]
}
proc unmet::_unbuilt {id issue until text} { _waits unbuilt $id $issue $until $text }
proc unmet::_hole {id issue until text} { _waits hole $id $issue $until $text }
proc unmet::_waits {kind id issue until text} {
    if {$issue ne "-" && ![string is integer -strict $issue]} { _problem $kind $id "issue '$issue' is neither a number nor -" }
    if {[lindex $until 0] ni {file gone case row} || [llength $until] < 2
            || [llength $until] > ([lindex $until 0] eq "file" ? 3 : 2)} {
        _problem $kind $id "until '$until' is not {file GLOB ?TEXT?}, {gone PATH}, {case ID} or {row PATTERN}"
    }
    if {[string trim $text] eq ""} { _problem $kind $id "no text" }
    _add $kind $id [dict create issue $issue until $until text $text]
}
proc unmet::_deviation {id cite text} {
    if {[llength $cite] != 2} { _problem deviation $id "cite '$cite' is not {FILE TEXT}" }
    if {[string trim $text] eq ""} { _problem deviation $id "no text" }
    _add deviation $id [dict create cite $cite text $text]
}

# The case entries of one test: dict ID -> reason name (lib/testing.tcl).
proc unmet::cases_of {test} {
    variable items
    set out [dict create]
    foreach e [dict get $items case] {
        if {[dict get $e test] eq $test} { dict set out [dict get $e case] [dict get $e reason] }
    }
    return $out
}

# Number of entries of every kind (make release refuses while any kind holds one).
proc unmet::count {} {
    variable items
    set n 0
    dict for {k l} $items { incr n [llength $l] }
    return $n
}
