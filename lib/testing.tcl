# Minimal test helpers: each tests/cases/*_test.tcl sources this, calls test::ok, and
# ends with test::done, which prints "N passed, M failed" and sets the exit code.
#
# Failing cases on the unmet list. A case checked with `test::ok -id ID NAME COND ?DETAIL?` has a
# stable ID (never its message, which holds values). unmet.tcl lists a case that fails today as
#     case TEST ID REASON          (TEST: the test file's name without .tcl, e.g. core_test)
# Its outcome then is: failing and listed -> UNMET (printed, not counted as failed); passing and
# listed -> STALE (counted as failed: remove the entry); listed but never reached by the test ->
# counted as failed at test::done. A failing case is never weakened to leave the list: it stays
# as written and listed until the design meets it. test::done records every case with an ID in
# <run>/tests/cases/TEST.res (one Tcl list {ID STATUS NAME} a line; STATUS PASS, FAIL, UNMET,
# STALE or NOTREACHED), which lib/unmet.tcl reads to print the listed cases and to fail on a
# missing one. $HL_UNMET_LIST names another list file (tests of the mechanism).
namespace eval test {
    variable pass 0; variable fail 0; variable unmet 0
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable name [expr {[info exists ::argv0] ? [file rootname [file tail $::argv0]] : "test"}]
    variable cases {}; variable seen {}; variable listerr ""
}
# Tests write under their own run root, never into the folders make fills: $HL_RUN (tests/run.tcl
# sets it to a fresh run/test), or run/test for a test run alone. Their benches' results are
# shared inside that root (tests/benches.tcl); a test's own files go to test::dir.
if {![info exists ::env(HL_RUN)] || $::env(HL_RUN) eq ""} { set ::env(HL_RUN) [file join $test::root run test] }
source [file join $test::root lib env.tcl]
source [file join $test::root lib unmet_list.tcl]
# this test's listed cases; a stale record of an earlier run of the test is removed first
namespace eval test {
    variable resfile [file join $env::run tests cases $name.res]
    file delete -force $resfile
    if {[catch {
        set lf [expr {[info exists ::env(HL_UNMET_LIST)] && $::env(HL_UNMET_LIST) ne "" ? $::env(HL_UNMET_LIST) : [file join $root unmet.tcl]}]
        unmet::load $lf
        set cases [unmet::cases_of $name]
    } listerr]} { set cases {} } else { set listerr "" }
}

# A fresh folder of the test's own: <run>/tests/NAME
proc test::dir {name} {
    set d [file join $env::run tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# test::ok ?-id ID? NAME COND ?DETAIL?
proc test::ok {args} {
    variable pass; variable fail; variable unmet; variable cases; variable seen
    set id ""
    if {[lindex $args 0] eq "-id"} { set id [lindex $args 1]; set args [lrange $args 2 end] }
    if {[llength $args] < 2 || [llength $args] > 3} { error "usage: test::ok ?-id ID? NAME COND ?DETAIL?" }
    lassign $args name cond detail
    if {$id eq ""} {
        if {$cond} { incr pass; puts "  ok   $name" } else { incr fail; puts "  FAIL $name $detail" }
        return
    }
    if {[dict exists $seen $id]} { incr fail; puts "  FAIL \[$id\] case id used twice in this test: $name"; return }
    set listed [dict exists $cases $id]
    if {$cond && !$listed} { set st PASS; incr pass; puts "  ok   $name" }
    if {!$cond && !$listed} { set st FAIL; incr fail; puts "  FAIL $name $detail" }
    if {$cond && $listed} { set st STALE; incr fail; puts "  STALE \[$id\] $name (listed in the unmet list as failing, passes now: remove the entry)" }
    if {!$cond && $listed} { set st UNMET; incr unmet; puts "  UNMET \[$id\] $name $detail (listed: [dict get $cases $id])" }
    dict set seen $id [list $st $name]
}

# Run a Tcl script in a fresh tclsh; return {exitcode output}.
proc test::run {args} {
    set code 0
    if {[catch {exec [env::tclsh] {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $code $out]
}

# A results file as a dict name -> value; takes "name value" and "point name value" lines.
# A number that is not finite (nan, inf, -INF: Tcl's `string is double` takes them, and `expr`
# would then compare the text) is refused with the file and line, as is a line of another shape.
proc test::readres {file} {
    set d [dict create]
    set fh [open $file r]
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        if {[string trim $line] eq ""} continue
        if {![string is list $line] || [llength $line] ni {2 3}} { close $fh; error "$file line $n: not 'name value' or 'point name value': $line" }
        set v [lindex $line end]
        if {[string is double -strict $v] && ![env::finite $v]} { close $fh; error "$file line $n: [lindex $line end-1] is not a finite number ($v)" }
        dict set d [lindex $line end-1] $v
    }
    close $fh
    return $d
}

# Results of the benches of the run (tests/benches.tcl stages, e.g. hand, sch_ota, pex_core):
# tests must not depend on the order they run in, so a test that reads them calls this first;
# a stage that already ran in this run root is not run again.
proc test::need {args} {
    variable root
    lassign [test::run [file join $root tests benches.tcl] {*}$args] code out
    if {$code} { error "test::need $args: a stage failed:\n$out" }
}
proc test::need_ota_hand {} { need hand }
proc test::need_filter_hand {} { need hand }

# A .mag's text without its timestamp lines and its children's paths (a fresh build differs
# from the committed file only there).
proc test::stripts {f} {
    set fh [open $f]; set t [read $fh]; close $fh
    regsub -all -line {^timestamp .*$} $t "" t
    # a child's path depends on where the cell was written
    return [regsub -all -line {^(use \S+\s+\S+)\s+\S+$} $t {\1}]
}

# Layout sign-off of one cell of block BLK (needs lib/signoff.tcl): built from BLK/<c>.sch into
# OUT/<c>/, equal to the committed BLK/<c>.mag, Magic drc(full) and KLayout sky130A_mr.drc 0,
# LVS match, PEX with the schematic's ports in order. Returns dict mag, spice (LVS netlist), dir
# ("" when the build failed).
proc test::cell_signoff {blk c out} {
    variable root
    set d [file join $out $c]
    set mag [file join $d $c.mag]
    if {[catch {signoff::build $c [file join $root $blk $c.sch] $mag -gds [file join $d $c.gds] \
            -sites [file join $d $c.sites] -netdir [file join $d net]} r]} {
        test::ok "$c: layout built from the schematic" 0 $r
        return ""
    }
    set spice [dict get $r spice]
    test::ok "$c: layout built from the schematic ([dict get $r result])" 1
    set cm [file join $root $blk $c.mag]
    test::ok "$c: committed $blk/$c.mag equals a fresh build (else rerun tclsh $blk/layout.tcl layout)" \
        [expr {[file exists $cm] && [stripts $cm] eq [stripts $mag]}]
    set m [signoff::drc_magic $mag [file join $d drc.log]]
    test::ok "$c: Magic drc(full) 0 errors" [expr {[dict get $m count] == 0}] $m
    set k [signoff::drc_klayout [file join $d $c.gds] $c [file join $d $c.lyrdb]]
    test::ok "$c: KLayout sky130A_mr.drc 0 errors" [expr {[dict get $k count] == 0}] $k
    set l [signoff::lvs $mag $spice $c [file join $d lvs]]
    test::ok "$c: LVS match" [dict get $l ok] $l
    set p [signoff::pex $mag $spice $c [file join $d pex $c.spice]]
    set fh [open [dict get $p file]]; set txt [read $fh]; close $fh
    set ports [dict get [xschem::subckts $spice] $c ports]
    test::ok "$c: PEX written, .subckt $c with the schematic's ports in order, capacitors" \
        [expr {[dict get $p ok] && [regexp -line "^\\.subckt $c [join $ports]\$" $txt] && [dict get $p caps] > 0}] $p
    return [dict create mag $mag spice $spice dir $d]
}

# Checks of a routed block (lib/assemble.tcl): the build B (dict mag ...) equals the committed
# COMMITTED .mag (REBUILD: the command that refreshes it), and its sign-off SO (asm::signoff)
# has 0 errors in both DRC decks and a unique LVS match.
proc test::block_checks {b so committed rebuild} {
    test::ok "committed [file tail [file dirname $committed]]/[file tail $committed] equals a fresh build (else rerun $rebuild)" \
        [expr {[file exists $committed] && [stripts $committed] eq [stripts [dict get $b mag]]}]
    test::ok "Magic drc(full): 0 errors" [expr {[dict get $so drc_magic count] == 0}] [dict get $so drc_magic why]
    test::ok "KLayout sky130A_mr.drc (feol beol offgrid): 0 errors" [expr {[dict get $so drc_klayout count] == 0}] [dict get $so drc_klayout why]
    test::ok "netgen LVS: circuits match uniquely" [dict get $so lvs ok] [dict get $so lvs why]
}

# Planted layout faults. A layout build's sites file (lib/layout.tcl: one line per via/terminal,
# "what ? x y path kind ..."), the sites of one kind, and a faulted copy of CELL's .mag from
# BASE in OUT/fault_NAME after a Magic EDIT (its GDS written beside it; PATHS: the folders of a
# hierarchical cell's children); um formats coordinates.
proc test::sites {file} {
    set r {}
    set fh [open $file]
    while {[gets $fh l] >= 0} { lappend r $l }
    close $fh
    return $r
}
proc test::site {sites what path kind} {
    set r {}
    foreach s $sites {
        if {[lindex $s 0] eq $what && [lindex $s 4] eq $path && [lindex $s 5] eq $kind} { lappend r $s }
    }
    return $r
}
proc test::magfault {base cell out name edit {paths {}}} {
    set d [file normalize [file join $out fault_$name]]
    file mkdir $d
    set s ""
    foreach p $paths { append s "addpath [list $p]\n" }
    append s "cd [list [file normalize $base]]\nload $cell\nselect top cell\n$edit\ncd [list $d]\nsave $cell\ngds write $cell.gds\n"
    signoff::magic $s [file join $d edit.log]
    set f [file join $d $cell.mag]
    if {[llength $paths]} {
        # children by absolute path (Magic saved them relative to where they were read)
        set fh [open $f]; set txt [read $fh]; close $fh
        set lines {}
        foreach l [split $txt \n] {
            if {[regexp {^(use (\S+)\s+\S+)\s+\S+$} $l -> head child]} {
                foreach p $paths { if {[file exists [file join $p $child.mag]]} { set l "$head [file normalize $p]"; break } }
            }
            lappend lines $l
        }
        set fh [open $f w]; puts -nonewline $fh [join $lines \n]; close $fh
    }
    return $f
}
proc test::um {args} { return [lmap v $args {format %.3fum $v}] }

proc test::done {} {
    variable pass; variable fail; variable unmet; variable cases; variable seen; variable listerr; variable resfile; variable name
    if {$listerr ne ""} { incr fail; puts "  FAIL the unmet list cannot be read, so no case of it is judged: $listerr" }
    dict for {id r} $cases {
        if {![dict exists $seen $id]} {
            incr fail; puts "  FAIL \[$id\] listed in the unmet list ($r) but $name never reached it"
            dict set seen $id [list NOTREACHED "listed, not reached"]
        }
    }
    file mkdir [file dirname $resfile]
    set fh [open $resfile w]
    dict for {id sn} $seen { puts $fh [list $id {*}$sn] }
    close $fh
    if {$unmet} { puts "$unmet listed failing case(s) (UNMET: not counted as failed; the unmet gate prints them)" }
    puts "$pass passed, $fail failed"
    exit [expr {$fail > 0}]
}
