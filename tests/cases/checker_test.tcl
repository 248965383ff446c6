# Spec checker unit tests: a passing result set, then planted failing and missing values.
set here [file dirname [info script]]
source [file join $here .. .. lib testing.tcl]
set chk [file join $here .. .. lib check.tcl]
set tab [file join $here checker spec.tcl]
set good [file join $here checker res_pass]
proc run_check {dir} {
    test::run $::chk -block t -table $::tab -results $dir -views {hand sch} -set ci
}
lassign [run_check $good] code out
test::ok "all values inside limits pass" [expr {$code == 0}] $out
test::ok "summary line counts 12 passes" [string match "*spec check: 12 PASS, 0 FAIL, 0 MISSING*" $out] $out
test::ok "MC statistics printed" [regexp {MC n=5 mean 43} $out] $out
test::ok "requirement figure printed beside the limit" [regexp {t.gain.*-6.5..-5.5 dB\s+-6 dB} $out] $out

# Planted faults on copies of the passing set.
proc plant {name file from to} {
    set d [file join $::env::run tests checker $name]
    file delete -force $d; file mkdir [file dirname $d]
    file copy $::good $d
    set f [open [file join $d $file] r]; set txt [read $f]; close $f
    set f [open [file join $d $file] w]; puts -nonewline $f [string map [list $from $to] $txt]; close $f
    return $d
}
lassign [run_check [plant over sch/ac.res "ss_125_1.71 gain -6.1" "ss_125_1.71 gain -5.2"]] code out
test::ok "value above max fails" [expr {$code == 1 && [regexp {ss_125_1.71.*FAIL} $out]}] $out
lassign [run_check [plant under sch/dc.res "tt_27_1.80#s3 gm 43e-6" "tt_27_1.80#s3 gm 30e-6"]] code out
test::ok "one MC seed below min fails" [expr {$code == 1 && [regexp {#s3.*FAIL} $out]}] $out
lassign [run_check [plant miss sch/dc.res "ff_-40_1.89 gm 40e-6" ""]] code out
test::ok "missing corner fails" [expr {$code == 1 && [regexp {ff_-40_1.89.*MISSING} $out]}] $out
lassign [run_check [plant err hand/hand.res "hand gain -6.01" "hand __error__ {timeout after 30 s}"]] code out
test::ok "errored point fails with its message" [expr {$code == 1 && [regexp {MISSING \(timeout after 30 s\)} $out]}] $out

# Side by side (-compare "sch pex"): the extracted view's PVT points and MC seeds beside the
# schematic's; pex here is a copy of sch; a planted seed below the limit in pex fails it.
proc pexcopy {name {from ""} {to ""}} {
    set d [plant $name sch/dc.res $from $to]
    file copy [file join $d sch] [file join $d pex]
    file copy -force [file join $::good sch dc.res] [file join $d sch dc.res]
    return $d
}
proc run_compare {dir} { test::run $::chk -block t -table $::tab -results $dir -compare {sch pex} -set ci }
lassign [run_compare [pexcopy cmp]] code out
test::ok "compare: 3 + 3 PVT points and 5 seeds of pex pass" [expr {$code == 0 && [string match "*compare sch/pex: 11 PASS, 0 FAIL, 0 MISSING*" $out]}] $out
test::ok "compare: MC statistics of both views" [expr {[regexp {t.gm\s+sch\s+MC n=5 mean 43} $out] && [regexp {t.gm\s+pex\s+MC n=5 mean 43} $out]}] $out
lassign [run_compare [pexcopy cmpfail "tt_27_1.80#s3 gm 43e-6" "tt_27_1.80#s3 gm 30e-6"]] code out
test::ok "compare: one pex seed below min fails" [expr {$code == 1 && [regexp {#s3\s+43\s+30.*FAIL} $out]}] $out

# The unmet gate (lib/unmet.tcl) on the test table, in a project tree of its own (block t, its
# table, a passing full-run datasheet: tests/cases/unmet/fixture.tcl): results of block t in
# <dir>/run/t, a list file written per case. A row failing off the list, a listed row that passes
# (stale), a MISSING figure (listed or not) and an entry without a defined reason each fail the
# gate; a failing row on the list passes it and is printed in the list with its count.
source [file join $here unmet fixture.tcl]
set gatedir [file join $::env::run tests checker_gate]
proc gate {name list {from ""} {to ""} {file sch/dc.res}} {
    set d [file join $::gatedir $name]
    set lf [ufix::tree [file join $d root] [file join $d run] $list]
    file delete -force [file join $d run t]
    file copy [plant $name $file $from $to] [file join $d run t]
    ufix::gate [file join $d root] [file join $d run] $lf
}
lassign [gate clean ""] code out
# 12 figures: hand, 3 + 3 PVT points and the 5 seeds folded into one mc key: 8 gate outcomes
test::ok "gate: all rows pass, empty list: gate passes (8 passed, 0 failed; no entry)" \
    [expr {$code == 0 && [regexp {(?n)^8 passed, 0 failed$} $out] && [regexp {unmet list: 0 entries} $out]}] $out
lassign [gate offlist "" "ss_125_1.71 gm 40e-6" "ss_125_1.71 gm 30e-6"] code out
test::ok "gate: a row failing off the list fails it (UNLISTED)" \
    [expr {$code == 1 && [regexp {GATE UNLISTED: unmet t.gm sch ss_125_1.71} $out]}] $out
lassign [gate listed "unmet t.gm sch ss_125_1.71 r1" "ss_125_1.71 gm 40e-6" "ss_125_1.71 gm 30e-6"] code out
test::ok "gate: the same failing row on the list passes it, printed in the list with its reason and count" \
    [expr {$code == 0 && [regexp {(?n)^t.gm\s+sch\s+ss_125_1.71\s+30\s.*r1$} $out] && [regexp {unmet list: 1 entries \(unmet 1,} $out]}] $out
lassign [gate stale "unmet t.gm sch ss_125_1.71 r1"] code out
test::ok "gate: a listed row that passes fails it (STALE)" \
    [expr {$code == 1 && [regexp {GATE STALE: unmet t.gm sch ss_125_1.71} $out]}] $out
lassign [gate missing "unmet t.gm sch ff_-40_1.89 r1" "ff_-40_1.89 gm 40e-6" ""] code out
test::ok "gate: a MISSING figure fails it even when listed" \
    [expr {$code == 1 && [regexp {GATE MISSING: unmet t.gm sch ff_-40_1.89} $out]}] $out
lassign [gate noreason "unmet t.gm sch ss_125_1.71 r2" "ss_125_1.71 gm 40e-6" "ss_125_1.71 gm 30e-6"] code out
test::ok "gate: an entry whose reason is not defined fails it (INVALID)" \
    [expr {$code == 1 && [regexp {GATE INVALID: unmet t.gm sch ss_125_1.71} $out]}] $out
lassign [gate norow "unmet t.gmx sch ss_125_1.71 r1"] code out
test::ok "gate: an entry naming no row fails it (INVALID), not dropped" \
    [expr {$code == 1 && [regexp {GATE INVALID: unmet t.gmx sch ss_125_1.71} $out]}] $out
lassign [gate mcoff "" "tt_27_1.80#s3 gm 43e-6" "tt_27_1.80#s3 gm 30e-6"] code out
test::ok "gate: one MC seed failing off the list fails it (key mc)" \
    [expr {$code == 1 && [regexp {GATE UNLISTED: unmet t.gm sch mc} $out]}] $out
lassign [gate mcon "unmet t.gm sch mc r1" "tt_27_1.80#s3 gm 43e-6" "tt_27_1.80#s3 gm 30e-6"] code out
test::ok "gate: listed as mc it passes, the worst seed printed (30)" \
    [expr {$code == 0 && [regexp {(?n)^t.gm\s+sch\s+mc\s+30\s} $out]}] $out
# make release: the whole gate, then refused while the list holds an entry
proc release {name} {
    set d [file join $::gatedir $name]
    ufix::gate [file join $d root] [file join $d run] [file join $d root unmet.tcl] -release 1
}
lassign [release listed] code out
test::ok "release refused while the list holds a row, with the count" [expr {$code == 1 && [regexp {holds 1 entries} $out]}] $out
lassign [release clean] code out
test::ok "release allowed with an empty list and a passing gate" [expr {$code == 0 && [regexp {release: the gate passes} $out]}] $out
lassign [release offlist] code out
test::ok "release refused on a failing gate with an empty list" [expr {$code == 1 && [regexp {release refused: the unmet gate fails} $out]}] $out

# UNMET.md (make unmet: the list with a run's values) names the same rows as unmet.tcl
source [file join $here .. .. lib unmet.tcl]
# the rows table of UNMET.md: the first table of the file (row | view | point | ...)
proc mdkeys {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set i [string first "\n| row |" $t]
    if {$i >= 0} { set t [string range $t $i end]; regexp {^(.*?\n)\n} $t -> t }
    lsort [lmap {- r v p} [regexp -all -inline -line {^\| (\S+) \| (\S+) \| (\S+) \| [^|]* \|.*$} $t] {
        expr {$r eq "row" || [string match -* $r] ? [continue] : "$r $v $p"} }]
}
set listed [lsort [lmap k [dict keys [lindex [unmet::load [file join $here .. .. unmet.tcl]] 0]] {join $k " "}]]
set md [mdkeys [file join $here .. .. UNMET.md]]
test::ok "UNMET.md lists the rows of unmet.tcl ([llength $listed]; else make test && make unmet)" [expr {$md eq $listed}] \
    "only in UNMET.md: [lmap k $md {expr {$k in $listed ? [continue] : $k}}]; only in unmet.tcl: [lmap k $listed {expr {$k in $md ? [continue] : $k}}]"
set fh [open [file join $::env::run tests checker stale.md] w]
puts $fh "| row | view | point | measured |\n|---|---|---|---|\n| ota.iq | sch | tt_27_1.80 | 83.5 |"; close $fh
test::ok "planted: an UNMET.md of one row differs from the list" [expr {[mdkeys [file join $::env::run tests checker stale.md]] ne $listed}]
test::done
