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
test::ok "brief figure printed beside the limit" [regexp {t.gain.*-6.5..-5.5 dB\s+-6 dB} $out] $out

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
test::ok "compare: 3 PVT points and 5 seeds of pex pass" [expr {$code == 0 && [string match "*compare sch/pex: 8 PASS, 0 FAIL, 0 MISSING*" $out]}] $out
test::ok "compare: MC statistics of both views" [expr {[regexp {t.gm\s+sch\s+MC n=5 mean 43} $out] && [regexp {t.gm\s+pex\s+MC n=5 mean 43} $out]}] $out
lassign [run_compare [pexcopy cmpfail "tt_27_1.80#s3 gm 43e-6" "tt_27_1.80#s3 gm 30e-6"]] code out
test::ok "compare: one pex seed below min fails" [expr {$code == 1 && [regexp {#s3\s+43\s+30.*FAIL} $out]}] $out

# The unmet gate (lib/unmet.tcl) on the test table: results of block t in <dir>/t, a list file
# written per case. A row failing off the list, a listed row that passes (stale), a MISSING
# figure (listed or not) and an entry without a defined reason each fail the gate; a failing
# row on the list passes it and is printed in the list with its count.
set gatedir [file join $::env::run tests checker_gate]
proc gate {name list {from ""} {to ""} {file sch/dc.res}} {
    set d [file join $::gatedir $name]
    file delete -force $d; file mkdir $d
    file copy [plant $name $file $from $to] [file join $d t]
    set lf [file join $d unmet.tcl]
    set fh [open $lf w]; puts $fh "reason r1 {a written reason}\n$list"; close $fh
    test::run [file join $::here .. .. lib unmet.tcl] -set ci -views {hand sch} -results $d -list $lf -tables [list t $::tab]
}
lassign [gate clean ""] code out
# 12 figures: hand, 3 + 3 PVT points and the 5 seeds folded into one mc key: 8 gate outcomes
test::ok "gate: all rows pass, empty list: gate passes (8 passed, 0 failed; list 0 rows)" \
    [expr {$code == 0 && [regexp {(?n)^8 passed, 0 failed$} $out] && [regexp {unmet list: 0 row} $out]}] $out
lassign [gate offlist "" "ss_125_1.71 gm 40e-6" "ss_125_1.71 gm 30e-6"] code out
test::ok "gate: a row failing off the list fails it (UNLISTED)" \
    [expr {$code == 1 && [regexp {GATE UNLISTED: t.gm sch ss_125_1.71} $out]}] $out
lassign [gate listed "unmet t.gm sch ss_125_1.71 r1" "ss_125_1.71 gm 40e-6" "ss_125_1.71 gm 30e-6"] code out
test::ok "gate: the same failing row on the list passes it, printed in the list with its reason and count" \
    [expr {$code == 0 && [regexp {(?n)^t.gm\s+sch\s+ss_125_1.71\s+30\s.*r1$} $out] && [regexp {unmet list: 1 row} $out]}] $out
lassign [gate stale "unmet t.gm sch ss_125_1.71 r1"] code out
test::ok "gate: a listed row that passes fails it (STALE)" \
    [expr {$code == 1 && [regexp {GATE STALE: t.gm sch ss_125_1.71} $out]}] $out
lassign [gate missing "unmet t.gm sch ff_-40_1.89 r1" "ff_-40_1.89 gm 40e-6" ""] code out
test::ok "gate: a MISSING figure fails it even when listed" \
    [expr {$code == 1 && [regexp {GATE MISSING: t.gm sch ff_-40_1.89} $out]}] $out
lassign [gate noreason "unmet t.gm sch ss_125_1.71 r2" "ss_125_1.71 gm 40e-6" "ss_125_1.71 gm 30e-6"] code out
test::ok "gate: an entry whose reason is not defined fails it (INVALID)" \
    [expr {$code == 1 && [regexp {GATE INVALID: t.gm sch ss_125_1.71} $out]}] $out
lassign [gate mcoff "" "tt_27_1.80#s3 gm 43e-6" "tt_27_1.80#s3 gm 30e-6"] code out
test::ok "gate: one MC seed failing off the list fails it (key mc)" \
    [expr {$code == 1 && [regexp {GATE UNLISTED: t.gm sch mc} $out]}] $out
lassign [gate mcon "unmet t.gm sch mc r1" "tt_27_1.80#s3 gm 43e-6" "tt_27_1.80#s3 gm 30e-6"] code out
test::ok "gate: listed as mc it passes, the worst seed printed (30)" \
    [expr {$code == 0 && [regexp {(?n)^t.gm\s+sch\s+mc\s+30\s} $out]}] $out
lassign [test::run [file join $here .. .. lib unmet.tcl] -release 1 -list [file join $gatedir listed unmet.tcl]] code out
test::ok "release refused while the list holds a row, with the count" [expr {$code == 1 && [regexp {holds 1 row} $out]}] $out
lassign [test::run [file join $here .. .. lib unmet.tcl] -release 1 -list [file join $gatedir clean unmet.tcl]] code out
test::ok "release allowed with an empty list" [expr {$code == 0}] $out

# UNMET.md (make unmet: the list with a run's values) names the same rows as unmet.tcl
source [file join $here .. .. lib unmet.tcl]
proc mdkeys {file} {
    set fh [open $file]; set t [read $fh]; close $fh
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
