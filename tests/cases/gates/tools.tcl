# Part of gates_test.tcl (sourced by it: procs put, get, err, variables root, D, here):
# the layout sign-off, tests/run.tcl and the Makefile's gate steps.

# ---------------------------------------------------------------- 6. lib/signoff.tcl
# the parsers on garbled and empty reports
test::ok "drc_parse: count 0 parsed as 0 (limit)" [expr {[dict get [signoff::drc_parse "DRC-COUNT: 0\n" c] count] == 0}]
test::ok "drc_parse: count and listed boxes, the larger" [expr {[dict get [signoff::drc_parse "DRC-COUNT: 2\nDRC-WHY: 3 {met1.6}\n" c] count] == 3}]
foreach {what out} {"an empty report" "" "no count line" "DRC-WHY: 1 x\n" "an empty count" "DRC-COUNT: \n"
        "a count that is no number" "DRC-COUNT: none\n" "a garbled rule line" "DRC-COUNT: 0\nDRC-WHY: many x\n"
        "a cell created empty" "Creating new cell\nDRC-COUNT: 0\n" "a cell not read" "Cell x couldn't be read\nDRC-COUNT: 0\n"} {
    test::ok "drc_parse: $what is an error, never 0" [string match "signoff::drc_magic:*" [err {signoff::drc_parse $out c}]]
}
set db "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n </categories>\n <items>\nITEMS </items>\n</report-database>\n"
set item " <item>\n  <tags/>\n  <category>'met1.6'</category>\n  <cell>c</cell>\n </item>\n"
test::ok "lyrdb_parse: a whole report with no item: 0 (limit)" [expr {[dict get [signoff::lyrdb_parse [string map {ITEMS ""} $db] r] count] == 0}]
set k [signoff::lyrdb_parse [string map [list ITEMS $item] $db] r]
test::ok "lyrdb_parse: one item: 1, its category" [expr {[dict get $k count] == 1 && [dict get $k why] eq {{1 met1.6}}}] $k
foreach {what x} [list "an empty report" "" "a cut report" [string range [string map [list ITEMS $item] $db] 0 end-30] \
        "a report without <items>" "<report-database>\n</report-database>\n"] {
    test::ok "lyrdb_parse: $what is an error, never 0" [string match "signoff::drc_klayout:*" [err {signoff::lyrdb_parse $x r}]]
}
# Magic: a non-zero exit, a missing .mag, and (planted) a run that writes no netlist
file mkdir $D/m
test::ok "magic: a script that exits 3 fails the step" [string match "*magic exit 3*" [err {signoff::magic "exit 3" $D/m/exit.log}]]
test::ok "drc_magic: a missing .mag fails (not 0 errors on an empty cell)" [string match "*no *nosuch.mag*" [err {signoff::drc_magic $D/m/nosuch.mag}]]
test::ok "extract: a missing .mag fails" [string match "*no *nosuch.mag*" [err {signoff::extract $D/m/nosuch.mag $D/m/ext pex}]]
file copy [file join $root ota ncell.mag] $D/m/ncell.mag
set m [signoff::drc_magic $D/m/ncell.mag $D/m/drc.log]
test::ok "drc_magic: the committed ncell parses, 0 errors" [expr {[dict get $m count] == 0}] $m
put $D/m/ext/ncell.spice "* stale netlist of an earlier run\n"
put $D/m/ext/ncell.ext "stale\n"
set f [signoff::extract $D/m/ncell.mag $D/m/ext pex $D/m/ext.log]
test::ok "extract: a fresh netlist replaces the earlier run's" [expr {![string match "*stale*" [get $f]] && [string match "*.subckt*" [get $f]]}]
# planted: a copy of lib/ whose extraction script never writes the netlist (Magic writing nothing)
file copy [file join $root lib] $D/plib
set src [get $D/plib/signoff.tcl]
set pat {ext2spice -p [list $outdir] -o [list [file join $outdir $cell.spice]]}
set at [string last $pat $src]
test::ok "planted: the patch applies (the C + coupling branch's ext2spice line found)" [expr {$at > 0}]
put $D/plib/signoff.tcl "# DELIBERATE TEST BUG (tests/cases/gates_test.tcl): the C + coupling extraction never writes its netlist\n[string replace $src $at [expr {$at + [string length $pat] - 1}] {puts NO-NETLIST}]"
put $D/m/ext/ncell.spice "* stale netlist of an earlier run\n"
put $D/stale.tcl "source [list $D/plib/signoff.tcl]\nif {\[catch {signoff::extract [list $D/m/ncell.mag] [list $D/m/ext] pex} e\]} { puts \"ERROR: \$e\"; exit 1 }\nputs \"FILE: \$e\""
lassign [test::run $D/stale.tcl] code out
test::ok "planted: a Magic run that writes no netlist fails, the stale one is not read" \
    [expr {$code == 1 && [string match "*ncell.spice not written*" $out] && ![file exists $D/m/ext/ncell.spice]}] $out

# ---------------------------------------------------------------- 7. tests/run.tcl
# A copy of tests/run.tcl in a tree of stubs: benches, the gate and tests that print chosen lines.
proc runtree {name tests gate {benches "exit 0"}} {
    global D root
    set t $D/tree_$name
    file mkdir $t/tests/cases $t/lib
    file copy [file join $root tests run.tcl] $t/tests/run.tcl
    file copy [file join $root lib env.tcl] $t/lib/env.tcl
    put $t/tests/benches.tcl "puts {-- stage stub: ok}\n$benches\n"
    put $t/lib/unmet.tcl $gate
    dict for {n body} $tests { put $t/tests/cases/${n}_test.tcl $body }
    return $t
}
proc runit {t args} {
    set keep $::env(HL_RUN); set ::env(HL_RUN) $t/run/test
    set r [test::run $t/tests/run.tcl {*}$args]
    set ::env(HL_RUN) $keep
    return $r
}
set g5 "puts {5 passed, 0 failed}"
set a {puts {2 passed, 0 failed}}
lassign [runit [runtree ok [dict create a $a] $g5]] code out
test::ok "run.tcl: counted parts: closing 7 passed, 0 failed, the time table kept" [expr {$code == 0 && \
    [regexp {(?n)^7 passed, 0 failed$} $out] && [regexp {== times \(s\)} $out] && [regexp {(?n)^   total\s+[0-9.]+  \(} $out]}] $out
lassign [runit [runtree silent [dict create a $a b {puts hello}] $g5]] code out
test::ok "run.tcl: a test that prints no count and exits 0 counts one failure" [expr {$code == 1 && [regexp {(?n)^7 passed, 1 failed$} $out]}] $out
lassign [runit [runtree last [dict create c {puts {9 passed, 3 failed}; puts {1 passed, 0 failed}}] $g5]] code out
test::ok "run.tcl: a child's summary inside a test's output gives way to the test's last line" [expr {$code == 0 && [regexp {(?n)^6 passed, 0 failed$} $out]}] $out
lassign [runit [runtree exit1 [dict create d {puts {1 passed, 0 failed}; exit 1}] $g5]] code out
test::ok "run.tcl: a count with no failure and exit 1 counts one failure" [expr {$code == 1 && [regexp {(?n)^6 passed, 1 failed$} $out]}] $out
lassign [runit [runtree nogate [dict create a $a] "puts {no count}"]] code out
test::ok "run.tcl: a gate that prints no count counts one failure" [expr {$code == 1 && [regexp {(?n)^2 passed, 1 failed$} $out]}] $out
lassign [runit [runtree benches [dict create a $a] $g5 "exit 1"]] code out
test::ok "run.tcl: failed benches count one failure" [expr {$code == 1 && [regexp {(?n)^7 passed, 1 failed$} $out]}] $out
set t [runtree args [dict create a $a b {puts hello}] $g5]
lassign [runit $t a_test] code out
test::ok "run.tcl a_test: that test only" [expr {$code == 0 && [regexp {(?n)^7 passed, 0 failed$} $out]}] $out
foreach bad {{-bogus 1} nosuch_test {-keep} a} {
    lassign [runit $t {*}$bad] code out
    test::ok "run.tcl $bad: exit 2, no test run" [expr {$code == 2 && ![string match "*passed*" $out]}] $out
}

# ---------------------------------------------------------------- 5. Makefile
# A copy of the Makefile beside a stub gate (lib/unmet.tcl) that logs its arguments, writes
# -md, and exits with $GATE_RC; git cannot reach a repository (no tag is ever made).
set mk $D/mk
file mkdir $mk/lib $mk/run/test
file copy [file join $root Makefile] $mk/Makefile
put $mk/lib/unmet.tcl {
set fh [open args.log a]; puts $fh $argv; close $fh
if {[set i [lsearch $argv -md]] >= 0} { set fh [open [lindex $argv $i+1] w]; puts $fh "# Unmet list"; close $fh }
puts "3 passed, $env(GATE_RC) failed"
exit $env(GATE_RC)
}
proc mk {rc args} {
    global mk
    file delete $mk/args.log $mk/UNMET.md
    set code [catch {exec env GATE_RC=$rc GIT_DIR=$mk/nogit HL_RUN= SET=full make -s -C $mk {*}$args 2>@1} out]
    return [list $code $out [expr {[file exists $mk/args.log] ? [string trim [get $mk/args.log]] : ""}]]
}
regexp -line {^all:(.*)$} [get $mk/Makefile] -> pre
set old [concat {*}[lmap p $pre {list -o $p}]]
# the gate judges hand and sch rows at the run's set, then the pex rows at the post-layout set,
# each with the test cases of the last make test
set g1 "-set full -views {hand sch} -results run -cases run/test/tests/cases"
set g2 "-set layout -views pex -results run -cases run/test/tests/cases"
lassign [mk 1 {*}$old all] code out args
test::ok "make all: a failing gate as the last step fails make ($g1)" [expr {$code && $args eq $g1}] "$out / $args"
lassign [mk 0 {*}$old all] code out args
test::ok "make all: a passing gate passes, sch and pex both judged" [expr {!$code && $args eq "$g1\n$g2"}] "$out / $args"
lassign [mk 1 unmet] code out args
test::ok "make unmet: UNMET.md written, the gate's failure kept" [expr {$code && [file exists $mk/UNMET.md]}] $out
lassign [mk 0 unmet] code out args
test::ok "make unmet: a passing gate passes, UNMET.md written" [expr {!$code && [file exists $mk/UNMET.md]}] $out
lassign [mk 1 release] code out args
test::ok "make release: runs the gate on run/test (-set ci -results run/test -release 1), refused when it fails" \
    [expr {$code && $args eq "-set ci -results run/test -release 1" && ![string match "*nogit*" $out]}] "$out / $args"
