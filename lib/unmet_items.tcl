# The unmet list's entries that are not spec figures (lib/unmet.tcl sources this): the blocks the
# gate knows, rows without a view, parts not built, sign-off holes, deviations from the
# requirement and failing test cases. Each check returns {listed bad}: listed the entries it
# accepts (each with what it prints), bad a list of {VERDICT key why} that fail the gate.

# The blocks of the list against the tables under ROOT: a listed block without <block>/spec.tcl
# is MISSING, a <dir>/spec.tcl of a block not on the list UNLISTED (lib/spec.tcl is the checker).
# Returns {tables bad}: tables a dict block -> spec.tcl of the blocks that have one.
proc unmet::check_blocks {root blocks hasblocks} {
    set bad {}; set tables [dict create]
    if {!$hasblocks || ![llength $blocks]} { lappend bad [list INVALID blocks "the list names no blocks (blocks {BLOCK ...})"] }
    foreach b $blocks {
        set f [file join $root $b spec.tcl]
        if {[file exists $f]} { dict set tables $b $f } else { lappend bad [list MISSING "block $b" "its table $b/spec.tcl is missing or renamed"] }
    }
    foreach f [glob -nocomplain -directory $root */spec.tcl] {
        set b [file tail [file dirname $f]]
        if {$b ne "lib" && $b ni $blocks} { lappend bad [list UNLISTED "block $b" "$b/spec.tcl is a table the gate does not know (add $b to blocks in the list)"] }
    }
    return [list $tables $bad]
}

# A row that is simulated (a sch view) but has no extracted view must be listed (noview ROW pex);
# an entry is STALE once the row's -at holds the view, INVALID when the row does not exist.
proc unmet::check_noview {rows entries reasons} {
    set bad {}; set listed {}; set seen {}
    foreach e $entries {
        lassign [dict get $e id] row view
        lappend seen [list $row $view]
        if {![dict exists $rows $row]} { lappend bad [list INVALID "noview $row $view" "no such row"]; continue }
        if {![dict exists $reasons [dict get $e reason]]} { lappend bad [list INVALID "noview $row $view" "reason '[dict get $e reason]' not defined"]; continue }
        set views [lmap a [dict get $rows $row -at] {lindex [split $a :] 0}]
        if {$view in $views} { lappend bad [list STALE "noview $row $view" "the row has its $view view now (remove the entry)"]; continue }
        lappend listed [list $e "[join [lsort -unique $views] {, }] only"]
    }
    dict for {row r} $rows {
        set views [lmap a [dict get $r -at] {lindex [split $a :] 0}]
        if {"sch" in $views && "pex" ni $views && [list $row pex] ni $seen} {
            lappend bad [list UNLISTED "noview $row pex" "simulated but without its extracted view, and not listed"]
        }
    }
    return [list $listed $bad]
}

# Test cases recorded by lib/testing.tcl under DIR (<run>/tests/cases/<test>.res, one line
# {id status name} per case with an id): dict test -> dict id -> {status name}.
proc unmet::case_results {dir} {
    set out [dict create]
    foreach f [glob -nocomplain -directory $dir *.res] {
        set t [file rootname [file tail $f]]
        dict set out $t [dict create]
        set fh [open $f]
        while {[gets $fh l] >= 0} {
            if {[catch {llength $l} n] || $n != 3} { dict set out $t __garbled__ [list GARBLED $l]; continue }
            dict set out $t [lindex $l 0] [lrange $l 1 2]
        }
        close $fh
    }
    return $out
}

# case TEST ID REASON: the run's result of that case. Failing: listed (UNMET); passing: STALE;
# no result file (the test did not run or died) or the case not reached: MISSING.
proc unmet::check_cases {res entries reasons} {
    set bad {}; set listed {}
    foreach e $entries {
        set t [dict get $e test]; set id [dict get $e case]; set k "case $t $id"
        if {![dict exists $reasons [dict get $e reason]]} { lappend bad [list INVALID $k "reason '[dict get $e reason]' not defined"]; continue }
        if {![dict exists $res $t]} { lappend bad [list MISSING $k "no result of $t in this run (the test did not run, or died before test::done)"]; continue }
        if {[dict exists $res $t __garbled__]} { lappend bad [list MISSING $k "the results of $t are garbled"]; continue }
        if {![dict exists $res $t $id]} { lappend bad [list MISSING $k "$t did not record the case"]; continue }
        lassign [dict get $res $t $id] st name
        switch -- $st {
            UNMET - FAIL { lappend listed [list $e $name] }
            PASS - STALE { lappend bad [list STALE $k "passes now: $name (remove the entry)"] }
            default { lappend bad [list MISSING $k "$t never reached the case ($st)"] }
        }
    }
    return [list $listed $bad]
}

# Has the trigger UNTIL of an unbuilt/hole entry appeared? ROOT the project tree, ROWS today's
# rows, RES the run's case results.
proc unmet::arrived {root until rows res} {
    lassign $until how what text
    switch -- $how {
        file {
            foreach f [glob -nocomplain -directory $root $what] {
                if {$text eq ""} { return 1 }
                if {[file isfile $f] && ![catch {open $f} fh]} {
                    set t [read $fh]; close $fh
                    if {[string first [string tolower $text] [string tolower $t]] >= 0} { return 1 }
                }
            }
            return 0
        }
        gone { return [expr {![file exists [file join $root $what]]}] }
        case { dict for {t ids} $res { if {[dict exists $ids $what]} { return 1 } }; return 0 }
        row { return [expr {[llength [dict keys $rows $what]] > 0}] }
    }
    return 0
}

# unbuilt / hole: STALE once what it waits for arrived (the list must then say what is left).
proc unmet::check_waits {root rows res entries} {
    set bad {}; set listed {}
    foreach e $entries {
        set k "[dict get $e kind] [dict get $e id]"
        if {[arrived $root [dict get $e until] $rows $res]} {
            lappend bad [list STALE $k "what it waits for is there ([dict get $e until]): remove it, or list what is still missing"]
            continue
        }
        lappend listed [list $e "issue [dict get $e issue], until [dict get $e until]"]
    }
    return [list $listed $bad]
}

# deviation ID {FILE TEXT} TEXT: the analysis it cites must still say so (else STALE: the
# design or its analysis changed); a cited file that is gone is MISSING.
proc unmet::check_deviations {root entries} {
    set bad {}; set listed {}
    foreach e $entries {
        lassign [dict get $e cite] f text
        set k "deviation [dict get $e id]"
        if {[catch {open [file join $root $f]} fh]} { lappend bad [list MISSING $k "the analysis it cites, $f, is missing"]; continue }
        set t [read $fh]; close $fh
        if {[string first $text $t] < 0} { lappend bad [list STALE $k "$f no longer says '$text' (the design or its analysis changed)"]; continue }
        lappend listed [list $e "$f: '$text'"]
    }
    return [list $listed $bad]
}
