# The unmet list's kinds beyond failing rows (lib/unmet.tcl, lib/unmet_list.tcl,
# lib/unmet_items.tcl, lib/unmet_full.tcl, the case rules of lib/testing.tcl), each on a project
# tree of its own (tests/cases/unmet/fixture.tcl: block t with its table, CI results and a
# passing full-run datasheet written by the spec checker). For each kind: the entry that holds is
# printed and passes; UNLISTED, STALE, INVALID and MISSING as they apply fail the gate; a
# removed or garbled input (list file, table, datasheet, section, line, stamp, test result)
# fails it; a figure at its limit passes and one just past fails. No simulation (about 30 s).
set here [file dirname [info script]]
source [file join $here .. .. lib testing.tcl]
source [file join $here unmet fixture.tcl]
set out [test::dir unmet]

# one case: a fresh tree NAME with LIST; SETUP (a script with root, run, res set) edits it after
# the datasheet is written; then the gate (ARGS added). Returns {code output}.
proc gate {name list {setup ""} args} {
    set d [file join $::out $name]
    set root [file join $d root]; set run [file join $d run]; set res [file join $d fullres]
    ufix::fullres $res [expr {[info exists ::plant] ? $::plant : {}}]
    set lf [ufix::tree $root $run $list $res]
    if {$setup ne ""} { eval $setup }
    ufix::gate $root $run $lf {*}$args
}
proc has {out re} { regexp -line -- $re $out }
proc passes {r} { lassign $r code out; expr {$code == 0 && [has $out {^\d+ passed, 0 failed$}]} }
proc fails {r re} { lassign $r code out; expr {$code == 1 && [has $out $re] && ![has $out {^\d+ passed, 0 failed$}]} }
# a child's output as detail, its closing count line disarmed (it must not read as this test's)
proc tail {t} { regsub -all -line {^(\d+ passed, \d+ failed)$} [string range $t end-1500 end] {(child: \1)} }
proc chk {what cond r} { test::ok $what $cond [tail [lindex $r 1]] }

# ---------------------------------------------------------------- baseline and the list file
set r [gate clean ""]
chk "clean tree, empty list: the gate passes, 0 entries" [expr {[passes $r] && [has [lindex $r 1] {^unmet list: 0 entries}]}] $r
set r [gate garbled "unmet t.gm sch {ss_125_1.71 r1"]
chk "garbled list file (unbalanced brace): MISSING, the gate counts one failure" [fails $r {^GATE MISSING: unmet list}] $r
set r [gate unknown "unmett t.gm sch ss_125_1.71 r1"]
chk "unknown command in the list: MISSING" [fails $r {^GATE MISSING: unmet list.*invalid command}] $r
set r [gate nolist "" {file delete $lf}]
chk "list file removed: MISSING" [fails $r {^GATE MISSING: unmet list}] $r
set r [gate dup "noview t.gain pex r1\nnoview t.gain pex r1"]
chk "an entry listed twice: INVALID" [fails $r {^GATE INVALID: noview .*listed twice}] $r

# ---------------------------------------------------------------- blocks
set r [gate extra "" {file mkdir $root/u; file copy $root/t/spec.tcl $root/u/spec.tcl}]
chk "blocks: a table not on the list fails (UNLISTED block u)" [fails $r {^GATE UNLISTED: block u}] $r
set r [gate absent "" {ufix::edit $lf "blocks t" "blocks {t v}"}]
chk "blocks: a listed block without its table fails (MISSING block v)" [fails $r {^GATE MISSING: block v}] $r
set r [gate renamed "" {file rename $root/t/spec.tcl $root/t/spec_old.tcl}]
chk "blocks: a renamed table fails (MISSING block t), not dropped" [fails $r {^GATE MISSING: block t}] $r
set r [gate noblocks "" {ufix::edit $lf "blocks t\n" ""}]
chk "blocks: a list without blocks fails (INVALID)" [fails $r {^GATE INVALID: blocks}] $r
set r [gate badtable "" {ufix::edit $root/t/spec.tcl "-unit dB" "-unit \{dB"}]
chk "blocks: a garbled table fails (MISSING: cannot be checked)" [fails $r {^GATE MISSING: block t: .*cannot be checked}] $r

# ---------------------------------------------------------------- noview
set nopex {ufix::edit $root/t/spec.tcl "sch:pvt pex:pvt\}" "sch:pvt\}"}
set r [gate nv_off "" $nopex]
chk "noview: a simulated row without pex, not listed: UNLISTED" [fails $r {^GATE UNLISTED: noview t.gain pex}] $r
set r [gate nv_on "noview t.gain pex r1" $nopex]
chk "noview: listed, it passes and is printed" [expr {[passes $r] && [has [lindex $r 1] {^noview t.gain pex: hand, sch only; r1$}]}] $r
set r [gate nv_stale "noview t.gain pex r1"]
chk "noview: the row has its pex view: STALE" [fails $r {^GATE STALE: noview t.gain pex}] $r
set r [gate nv_norow "noview t.nosuch pex r1"]
chk "noview: no such row: INVALID" [fails $r {^GATE INVALID: noview t.nosuch pex}] $r
set r [gate nv_reason "noview t.gain pex r9" $nopex]
chk "noview: reason not defined: INVALID" [fails $r {^GATE INVALID: noview t.gain pex.*r9}] $r

# ---------------------------------------------------------------- unbuilt / hole: what they wait for
set w "unbuilt pad.x 14 {file pad/pad.mag} {the pad}\nhole h.x 25 {file lib/signoff.tcl antennacheck} {antenna}\nunbuilt g.x 23 {gone core/bench.tcl} {gone}\nunbuilt r.x - {row t.zz*} {a row}\nunbuilt c.x 16 {case fault.x} {a fault}"
set keep {file mkdir $root/core $root/lib; close [open $root/core/bench.tcl w]; set f [open $root/lib/signoff.tcl w]; puts $f "no such check"; close $f}
set r [gate w_hold $w $keep]
chk "unbuilt/hole: each waits, printed with its issue and trigger" [expr {[passes $r] && [has [lindex $r 1] {^unbuilt pad.x \(issue 14; stale when file pad/pad.mag\): the pad$}]
    && [has [lindex $r 1] {^hole h.x \(issue 25}] && [has [lindex $r 1] {^unbuilt r.x \(issue -;}]}] $r
set r [gate w_file $w "$keep; file mkdir \$root/pad; close \[open \$root/pad/pad.mag w\]"]
chk "unbuilt: the awaited file appears: STALE" [fails $r {^GATE STALE: unbuilt pad.x}] $r
set r [gate w_text $w "$keep; set f \[open \$root/lib/signoff.tcl a\]; puts \$f antennacheck; close \$f"]
chk "hole: the awaited text appears in the file: STALE" [fails $r {^GATE STALE: hole h.x}] $r
set r [gate w_gone $w {file mkdir $root/lib; close [open $root/lib/signoff.tcl w]}]
chk "unbuilt: what it replaces is gone: STALE" [fails $r {^GATE STALE: unbuilt g.x}] $r
set r [gate w_row $w "$keep; ufix::edit \$root/t/spec.tcl t.gm t.zzgm"]
chk "unbuilt: the awaited row exists: STALE" [fails $r {^GATE STALE: unbuilt r.x}] $r
proc runcases {name cases list} {
    set d [file join $::out $name]
    set ::env(CASES) $cases; set ::env(HL_RUN) [file join $d run]; set ::env(HL_UNMET_LIST) $list
    set r [test::run [file join $::here unmet cases_fixture.tcl]]
    set ::env(HL_RUN) $env::run; unset ::env(HL_UNMET_LIST)
    return $r
}
set r [gate w_case $w "$keep; runcases w_case {fault.x 1} \$lf"]
chk "unbuilt: a test records the awaited case: STALE" [fails $r {^GATE STALE: unbuilt c.x}] $r
foreach {n bad re} {issue "unbuilt a.x fourteen {file a} {t}" "issue 'fourteen'" until "hole a.x 25 {when a} {t}" "until" text "unbuilt a.x 14 {file a} {}" "no text" twice "unbuilt a.x 14 {file a} {t}\nunbuilt a.x 14 {file b} {t}" "listed twice"} {
    set r [gate w_$n $bad]
    chk "unbuilt/hole malformed ($n): INVALID" [fails $r "^GATE INVALID: (unbuilt|hole) a.x.*$re"] $r
}

# ---------------------------------------------------------------- deviation
set dv "deviation d.x {docs/a.md {27 identical OTAs}} {seven grounded capacitors not met}"
set doc {file mkdir $root/docs; set f [open $root/docs/a.md w]; puts $f "needs 27 identical OTAs, 11 grounded caps"; close $f}
set r [gate dv_hold $dv $doc]
chk "deviation: the cited analysis holds: printed, passes" [expr {[passes $r] && [has [lindex $r 1] {^deviation d.x: seven grounded}]}] $r
set r [gate dv_stale $dv "$doc; ufix::edit \$root/docs/a.md 27 7"]
chk "deviation: the cited text is gone: STALE" [fails $r {^GATE STALE: deviation d.x}] $r
set r [gate dv_missing $dv]
chk "deviation: the cited file is missing: MISSING" [fails $r {^GATE MISSING: deviation d.x}] $r
set r [gate dv_bad "deviation d.x docs/a.md {t}" $doc]
chk "deviation: a cite that is not {FILE TEXT}: INVALID" [fails $r {^GATE INVALID: deviation d.x}] $r

# ---------------------------------------------------------------- test cases (lib/testing.tcl)
set cl "case cases_fixture c1 r1"
set r [gate c_unmet $cl {set ::tr [runcases c_unmet {c1 0 c2 1} $lf]}]
lassign $::tr tc to
test::ok "case: a listed failing case prints UNMET and does not fail the test" [expr {$tc == 0 && [has $to {^  UNMET \[c1\]}] && [has $to {^1 passed, 0 failed$}]}] [tail $to]
chk "case: the gate prints it in the list and passes" [expr {[passes $r] && [has [lindex $r 1] {^case cases_fixture c1: fixture case c1; r1$}]}] $r
set r [gate c_stale $cl {set ::tr [runcases c_stale {c1 1} $lf]}]
lassign $::tr tc to
test::ok "case: a listed case that passes is STALE and fails the test" [expr {$tc == 1 && [has $to {^  STALE \[c1\]}] && [has $to {^0 passed, 1 failed$}]}] [tail $to]
chk "case: the gate fails on it (STALE)" [fails $r {^GATE STALE: case cases_fixture c1}] $r
set r [gate c_unreached $cl {set ::tr [runcases c_unreached {c2 1} $lf]}]
lassign $::tr tc to
test::ok "case: a listed case the test never reached fails the test" [expr {$tc == 1 && [has $to {^  FAIL \[c1\] listed}]}] [tail $to]
chk "case: the gate fails on it (MISSING, never reached)" [fails $r {^GATE MISSING: case cases_fixture c1: .*never reached}] $r
set r [gate c_off "" {set ::tr [runcases c_off {c1 0} $lf]}]
test::ok "case: a failing case not listed fails the test" [expr {[lindex $::tr 0] == 1 && [has [lindex $::tr 1] {^0 passed, 1 failed$}]}] [tail [lindex $::tr 1]]
set tr [runcases c_dup {c1 1 c1 1} [file join $out clean root unmet.tcl]]
test::ok "case: an id used twice in one test fails it" [expr {[lindex $tr 0] == 1 && [has [lindex $tr 1] {case id used twice}]}] [tail [lindex $tr 1]]
set r [gate c_norun $cl]
chk "case: no result of the test in the run: MISSING" [fails $r {^GATE MISSING: case cases_fixture c1: no result}] $r
set r [gate c_garbled $cl {runcases c_garbled {c1 0} $lf; set f [open $run/tests/cases/cases_fixture.res a]; puts $f "\{c3 FAIL"; close $f}]
chk "case: a garbled result file: MISSING" [fails $r {^GATE MISSING: case cases_fixture c1: .*garbled}] $r
set r [gate c_reason "case cases_fixture c1 r9" {runcases c_reason {c1 0} $lf}]
chk "case: reason not defined: INVALID" [fails $r {^GATE INVALID: case cases_fixture c1}] $r
set bl [file join $out c_badlist.tcl]; set f [open $bl w]; puts $f "case cases_fixture \{c1"; close $f
set tr [runcases c_badlist {c1 0} $bl]
test::ok "case: a test whose unmet list cannot be read fails" [expr {[lindex $tr 0] == 1 && [has [lindex $tr 1] {unmet list cannot be read}]}] [tail [lindex $tr 1]]

# ---------------------------------------------------------------- full run (the datasheets)
proc with {p name list {setup ""} args} { set ::plant $p; set r [gate $name $list $setup {*}$args]; set ::plant {}; return $r }
set pf {{sch dc ss_27_1.80} {gm 30e-6}}
set r [with $pf f_off ""]
chk "fullrun: a failing full-run figure off the CI points, not listed: UNLISTED" [fails $r {^GATE UNLISTED: fullrun t.gm sch ss_27_1.80: FAIL \(30\)}] $r
set r [with $pf f_on "fullrun t.gm sch pvt r1"]
chk "fullrun: listed, it passes and is printed with its value and the run stamp" [expr {[passes $r]
    && [has [lindex $r 1] {^fullrun t.gm sch pvt: 1 FAIL, 0 MISSING; worst 30 uA/V at ss_27_1.80 \(limit >= 36 uA/V\); r1; run t/DATASHEET.md: commit abcdef1, `tclsh fixture.tcl -set full`, set full$}]}] $r
set r [with $pf f_wrong "fullrun t.gm sch mc r1"]
chk "fullrun: an entry covering no failing figure: STALE (and the figure UNLISTED)" [expr {[fails $r {^GATE STALE: fullrun t.gm sch mc}] && [has [lindex $r 1] {^GATE UNLISTED: fullrun t.gm sch ss_27_1.80}]}] $r
set r [with $pf f_twice "fullrun t.gm sch ss_* r1\nfullrun t.gm sch pvt r1"]
chk "fullrun: the first entry that takes a figure covers it, the second is STALE" [expr {[fails $r {^GATE STALE: fullrun t.gm sch pvt}] && ![has [lindex $r 1] {STALE: fullrun t.gm sch ss_}]}] $r
set r [with $pf f_set "points odd {sf_27_1.71 ss_27_1.80}\nfullrun t.gm sch odd r1"]
chk "fullrun: a named point set covers its points" [passes $r] $r
set r [with {{sch dc tt_27_1.80#s15} {gm 30e-6}} f_mc "fullrun t.gm sch mc r1"]
chk "fullrun: a failing seed off the CI seeds, covered by mc" [passes $r] $r
set r [with {{sch dc tt_27_1.80#s15} {gm 30e-6}} f_mcoff ""]
chk "fullrun: the same seed not listed: UNLISTED" [fails $r {^GATE UNLISTED: fullrun t.gm sch tt_27_1.80#s15}] $r
set r [with {{sch dc ss_125_1.71} {gm 30e-6} {sch dc tt_27_1.80#s3} {gm 30e-6}} f_ci ""]
chk "fullrun: failing figures at the CI points and seeds are left to the CI check" [passes $r] $r
set r [with {{pex dc ss_27_1.80} {gm 30e-6}} f_pex ""]
chk "fullrun: the extracted view's figure at a post-layout point (side-by-side table) is judged" [fails $r {^GATE UNLISTED: fullrun t.gm pex ss_27_1.80}] $r
set r [with {{sch dc ss_27_1.80} {gm ""}} f_miss ""]
chk "fullrun: a figure the full run did not produce (MISSING line) needs an entry" [fails $r {^GATE UNLISTED: fullrun t.gm sch ss_27_1.80: MISSING}] $r
set r [gate f_newrow "" {set f [open $root/t/spec.tcl a]; puts $f {spec::row t.new -unit V -max 1 -at {sch:pvt pex:pvt} -meas {sch dc.new pex dc.new}}; close $f}]
chk "fullrun: a row in no datasheet (added after the full run) needs an entry" [fails $r {^GATE UNLISTED: fullrun t.new sch tt_-40_1.71: MISSING}] $r
# judged against today's table: the sheet says PASS (limit 36) but today's limit is 41
set r [gate f_limit "" {ufix::edit $root/t/spec.tcl "-min 36" "-min 41"}]
chk "fullrun: judged against today's limit, not the sheet's PASS" [fails $r {^GATE UNLISTED: fullrun t.gm sch sf_27_1.71: FAIL \(40\)}] $r
set r [with {{sch dc ss_27_1.80} {gm 36e-6}} f_atlim ""]
chk "fullrun: a figure at its limit (36, min 36) passes" [passes $r] $r
set r [with {{sch dc ss_27_1.80} {gm 35.99e-6}} f_past ""]
chk "fullrun: just past the limit (35.99) fails" [fails $r {^GATE UNLISTED: fullrun t.gm sch ss_27_1.80: FAIL \(35.99\)}] $r
foreach {n l re} {norow "fullrun t.zz sch pvt r1" "no such row" noview "fullrun t.gm hand pvt r1" "has no view hand" noreason "fullrun t.gm sch pvt r9" "reason 'r9'"} {
    set r [with $pf f_$n $l]
    chk "fullrun: $n: INVALID" [fails $r "^GATE INVALID: fullrun t.\[a-z\]+ \[a-z\]+ pvt.*$re"] $r
}
# the datasheet removed or garbled
set sh {$root/t/DATASHEET.md}
foreach {n setup re} [list \
    nofile "file delete $sh" {cannot be read} \
    nosection "ufix::edit $sh {## Every point} {## Each point}" {section 'Every point' missing} \
    empty "ufix::edit $sh {## Side by side} {## Side by side\n\n## Plots2}" {section 'Side by side' holds no table} \
    nostamp "ufix::edit $sh {at commit abcdef1} {}" {no run stamp} \
    garbled "ufix::edit $sh {ss_27_1.80                  40 } {ss_27_1.80                  4O }" {unparsed line} \
    nan "ufix::edit $sh {ss_27_1.80                  40 } {ss_27_1.80                 nan }" {unparsed line} \
    cut "set f \[open $sh\]; set t \[read \$f\]; close \$f; regsub -line {^t.gm +sch +sf_27_1.71 .*\n} \$t {} t; set f \[open $sh w\]; puts -nonewline \$f \$t; close \$f" {but the table holds} \
    nosummary "ufix::edit $sh {spec check: } {spec chek: }" {unparsed line|without its summary} \
    oldrow "ufix::edit $sh {t.gm                     sch   sf_27_1.71} {t.old                    sch   sf_27_1.71}" {row t.old .* no spec table} \
    unit "ufix::edit \$root/t/spec.tcl {-unit uA/V -min 36} {-unit nA/V -min 36000}" {unit is not today's nA/V}] {
    set r [gate f_$n "" $setup]
    chk "fullrun: datasheet $n: MISSING" [fails $r "^GATE MISSING: datasheet t/DATASHEET.md: .*($re)"] $r
}
# a full-set live run: a failing live figure off the CI points is covered by a fullrun entry
set live {file delete -force $run/t; file copy $res $run/t}
set r [with $pf f_live "" $live -set full -views {hand sch pex}]
chk "fullrun, -set full: a failing live figure off the CI points, not listed: fails" [fails $r {^GATE UNLISTED: fullrun t.gm sch ss_27_1.80}] $r
set r [with $pf f_livecov "fullrun t.gm sch pvt r1" $live -set full -views {hand sch pex}]
chk "fullrun, -set full: covered by the fullrun entry: passes" [passes $r] $r

# ---------------------------------------------------------------- the printed list, markdown, release
set all "noview t.gain pex r1\ncase cases_fixture c1 r1\nunbuilt u.x 14 {file none} {u}\nhole h.x 25 {file none} {h}\nfullrun t.gm sch pvt r1\nunmet t.gm sch ss_125_1.71 r1"
set plant $pf
set r [gate p_all $all "$nopex; runcases p_all {c1 0} \$lf; ufix::edit \$run/t/sch/dc.res {ss_125_1.71 gm 40e-6} {ss_125_1.71 gm 30e-6}" -md [file join $out p_all.md]]
set plant {}
chk "list: every kind printed with a count per kind and the total" [expr {[passes $r] && [has [lindex $r 1] {^unmet list: 6 entries \(unmet 1, fullrun 1, noview 1, case 1, unbuilt 1, hole 1, deviation 0\)$}]
    && [has [lindex $r 1] {^-- unbuilt: 1 }] && [has [lindex $r 1] {^-- case: 1 }]}] $r
set fh [open [file join $out p_all.md]]; set md [read $fh]; close $fh
test::ok "markdown: a section per kind with its count and the total" [expr {[has $md {^## Rows failing at the CI points \(1\)$}] && [has $md {^## Failing test cases \(1\)$}]
    && [has $md {^## Full-run misses .* \(1\)$}] && [has $md {6 entries \(unmet 1, fullrun 1, noview 1, case 1, unbuilt 1, hole 1, deviation 0\)}]}] $md
set r [ufix::gate [file join $out p_all root] [file join $out p_all run] [file join $out p_all root unmet.tcl] -release 1]
chk "release: a passing gate whose list holds entries of any kind is refused, with the counts" [expr {[lindex $r 0] == 1 && [has [lindex $r 1] {^release refused: .* holds 6 entries}]}] $r
set r [gate p_one "unbuilt u.x 14 {file none} {u}" "" -release 1]
chk "release: one unbuilt entry alone refuses it" [expr {[lindex $r 0] == 1 && [has [lindex $r 1] {holds 1 entries \(unmet 0, fullrun 0, noview 0, case 0, unbuilt 1}]}] $r

# ---------------------------------------------------------------- the project's own list
source [file join $test::root lib unmet_list.tcl]
set ok [expr {![catch {unmet::load [file join $test::root unmet.tcl]} err]}]
test::ok "unmet.tcl loads without a malformed entry" [expr {$ok && ![llength $unmet::problems]}] [expr {$ok ? $unmet::problems : $err}]
set n [lmap k $unmet::kinds { llength [dict get $unmet::items $k] }]
test::ok "unmet.tcl holds entries of every kind ([join [lmap k $unmet::kinds c $n {string cat "$k $c"}] {, }])" [expr {0 ni $n}]
test::ok "unmet.tcl names the blocks and the five datasheets" [expr {$unmet::blocklist eq {ota filter tuning r2r} && [llength $unmet::sheets] == 5}]
test::done
