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
    set d [file join /tmp hive-checker-[pid] $name]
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
file delete -force [file join /tmp hive-checker-[pid]]
test::done
