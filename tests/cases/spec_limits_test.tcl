# Strict and non-strict limits (lib/spec.tcl, no simulation): spec::passes is the one rule.
#  1. a strict max row at exactly its limit fails, 0.001 below passes; a strict min row the same
#     on the other side; a non-strict row passes at its limit and fails just past it, each side;
#     a value that is not a finite number (nan, inf, text) never passes;
#  2. spec::row refuses an unknown -strict side, a strict side without its limit, an unknown
#     option; limit_text prints a strict side as "<" / ">";
#  3. every row of every block's table at each limit (passes unless the side is strict), just
#     inside (passes) and just past it (fails); the rows the requirement writes "below" (filter.thd,
#     r2r.thd) are strict, and the restored prototype figures of filter.ripple/filter.stopband;
#  4. the judging places on written results: spec::check, spec::compare, the MC statistics and
#     the unmet gate (lib/unmet.tcl) all fail a strict row at its limit; a removed or garbled
#     (nan, -INF, text) figure is MISSING, never a pass, and fails the gate.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root lib spec.tcl]

proc mkrow {args} { set spec::rows {}; spec::row t.x -unit dB -at {sch:pvt} -meas {sch b.x} {*}$args; dict get $spec::rows t.x }

# ---- 1. the rule
set smax [mkrow -max -40 -strict {max}]
test::ok "strict max: exactly at the limit (-40) fails" [expr {![spec::passes $smax -40.0]}]
test::ok "strict max: 0.001 below (-40.001) passes" [spec::passes $smax -40.001]
test::ok "strict max: 0.001 above fails" [expr {![spec::passes $smax -39.999]}]
set smin [mkrow -min 45 -strict {min}]
test::ok "strict min: exactly at the limit (45) fails" [expr {![spec::passes $smin 45.0]}]
test::ok "strict min: 0.001 above (45.001) passes" [spec::passes $smin 45.001]
test::ok "strict min: 0.001 below fails" [expr {![spec::passes $smin 44.999]}]
set nmax [mkrow -max 0.1]
test::ok "non-strict max: at the limit passes" [spec::passes $nmax 0.1]
test::ok "non-strict max: 0.001 past fails" [expr {![spec::passes $nmax 0.101]}]
set nmin [mkrow -min 45]
test::ok "non-strict min: at the limit passes" [spec::passes $nmin 45]
test::ok "non-strict min: 0.001 past fails" [expr {![spec::passes $nmin 44.999]}]
set two [mkrow -min -0.47 -max 0.47 -strict {min}]
test::ok "two-sided, strict min only: -0.47 fails, 0.47 passes, 0.471 fails" \
    [expr {![spec::passes $two -0.47] && [spec::passes $two 0.47] && ![spec::passes $two 0.471]}]
set bad {}
foreach v {nan NaN inf -inf -INF Inf abc "" 1,5} {
    foreach r [list $smax $smin $nmax $nmin] { if {[spec::passes $r $v]} { lappend bad $v } }
}
test::ok "nan, inf, -INF, text, empty never pass (any row)" [expr {![llength $bad]}] $bad

# ---- 2. the table syntax
foreach {what args want} {
    "unknown -strict side"          {-max 1 -strict {upper}}  "unknown -strict side 'upper'"
    "-strict {max min} with no min" {-max 1 -strict {max min}} "-strict min without a -min limit"
    "unknown option"                {-max 1 -stict {max}}      "unknown option -stict"
    "limit not a number"            {-max nan}                 "is not a finite number"
} {
    set err [catch {mkrow {*}$args} msg]
    test::ok "spec::row refuses $what" [expr {$err && [string match *$want* $msg]}] $msg
}
test::ok "limit_text: strict max prints '< -40'" [expr {[spec::limit_text $smax] eq "< -40"}] [spec::limit_text $smax]
test::ok "limit_text: strict min prints '> 45', non-strict '<= 0.1', '-0.47..0.47' stays" \
    [expr {[spec::limit_text $smin] eq "> 45" && [spec::limit_text $nmax] eq "<= 0.1" \
        && [spec::limit_text [mkrow -min -0.47 -max 0.47]] eq "-0.47..0.47"}]

# ---- 3. every row of every table: its own limits, not typed here
set tables [lsort [glob -directory $root */spec.tcl]]
set all [dict create]
foreach t $tables {
    if {[file tail [file dirname $t]] eq "lib"} continue
    set all [dict merge $all [spec::load $t]]
}
set nedge 0; set wrong {}
dict for {name r} $all {
    foreach side {min max} dir {-1 1} {
        set lim [dict get $r -$side]
        if {$lim eq ""} continue
        set d [expr {max(abs($lim), 1e-3) * 1e-4}]
        set strict [expr {$side in [dict get $r -strict]}]
        # at the limit: passes unless strict; inside by d: passes; past by d: fails
        set inside [expr {$lim - $dir * $d}]; set past [expr {$lim + $dir * $d}]
        # a two-sided row's other limit must not be crossed by "inside": true for every table row
        if {[spec::passes $r $lim] != !$strict} { lappend wrong "$name $side at the limit" }
        if {![spec::passes $r $inside]} { lappend wrong "$name $side just inside" }
        if {[spec::passes $r $past]} { lappend wrong "$name $side just past" }
        incr nedge
    }
}
test::ok "every table row: at its limit passes unless strict, just inside passes, just past fails ($nedge limits)" \
    [expr {$nedge > 20 && ![llength $wrong]}] $wrong
foreach {name side} {filter.thd max r2r.thd max} {
    set r [dict get $all $name]
    test::ok "$name is strict on $side ('[spec::limit_text $r]'): the limit figure itself fails" \
        [expr {$side in [dict get $r -strict] && ![spec::passes $r [dict get $r -$side]] && [string match "<*" [spec::limit_text $r]]}]
}
set rip [dict get $all filter.ripple]; set stb [dict get $all filter.stopband]
test::ok "filter.ripple: the prototype's Ap 0.1 dB passes, 0.1001 fails" \
    [expr {[dict get $rip -max] == 0.1 && [spec::passes $rip 0.1] && ![spec::passes $rip 0.1001]}]
test::ok "filter.stopband: the prototype's As 45 dB passes, 44.999 fails" \
    [expr {[dict get $stb -min] == 45 && [spec::passes $stb 45] && ![spec::passes $stb 44.999]}]
set strictrows [lsort [dict keys [dict filter $all script {k r} { expr {[llength [dict get $r -strict]] > 0} }]]]
test::ok "strict rows are exactly filter.thd and r2r.thd" [expr {$strictrows eq {filter.thd r2r.thd}}] $strictrows

# ---- 4. the judging places on written results (a table of the test's own)
set dir [test::dir spec_limits]
set tab [file join $dir spec.tcl]
set fh [open $tab w]
puts $fh {spec::row t.thd -unit dB -max -40 -strict {max} -requirement "< -40 dB" -revised "" -at {sch:pvt sch:mc pex:pvt} -meas {sch b.thd pex b.thd}
spec::row t.att -unit dB -min 45 -requirement ">= 45 dB" -revised "" -at {sch:pvt pex:pvt} -meas {sch b.att pex b.att}}
close $fh
# results: typical just inside, ss at the limit, ff per case; seeds at -41 except #s3
proc results {d ff {s3 -41} {attff 45}} {
    foreach view {sch pex} {
        file mkdir [file join $d $view]
        set fh [open [file join $d $view b.res] w]
        puts $fh "tt_27_1.80 thd -40.001\nss_125_1.71 thd -41\nff_-40_1.89 thd $ff"
        puts $fh "tt_27_1.80 att 46\nss_125_1.71 att 45\nff_-40_1.89 att $attff"
        if {$view eq "sch"} { foreach k {1 2 3 4 5} { puts $fh "tt_27_1.80#s$k thd [expr {$k == 3 ? $s3 : -41}]" } }
        close $fh
    }
    return $d
}
proc outcome {pt} {
    foreach o $spec::outcomes { if {[lindex $o 0] eq "t.thd" && [lindex $o 1] eq "sch" && [lindex $o 3] eq $pt} { return [lindex $o 4] } }
    return none
}
proc check {d} {
    set spec::outcomes {}
    set ch [open [file join $d check.log] w]
    set n [spec::check $::tab $d {sch pex} ci $ch]
    close $ch
    set fh [open [file join $d check.log]]; set t [read $fh]; close $fh
    return [list $n $t]
}
lassign [check [results [file join $dir good] -41]] n txt
test::ok "check: -40.001 (strict, just inside) and 45 (non-strict, at the limit) pass: all 17 PASS" \
    [expr {$n eq {17 0 0}}] "$n\n$txt"
lassign [check [results [file join $dir atlim] -40.0]] n txt
test::ok "check: strict row at exactly -40.0 FAILs (sch and pex)" \
    [expr {$n eq {15 2 0} && [outcome ff_-40_1.89] eq "FAIL" && [regexp {t.thd\s+sch\s+ff_-40_1.89\s+-40\s+< -40 dB.*FAIL} $txt]}] "$n\n$txt"
lassign [check [results [file join $dir seed] -41 -40]] n txt
test::ok "check + MC statistics: a seed at exactly -40 fails, the MC line says FAIL, 4/5 pass" \
    [expr {$n eq {16 1 0} && [outcome tt_27_1.80#s3] eq "FAIL" && [regexp {t.thd\s+sch\s+MC n=5 .*worst -40 \(FAIL\), 4/5 pass} $txt]}] "$n\n$txt"
lassign [check [results [file join $dir attpast] -41 -41 44.999]] n txt
test::ok "check: non-strict min 0.001 past its limit fails (sch and pex)" [expr {$n eq {15 2 0}}] "$n\n$txt"
foreach {case val} {removed "" nan nan minf -INF text abc} {
    set d [results [file join $dir $case] $val]
    if {$val eq ""} {
        # the figure line removed
        foreach view {sch pex} {
            set f [file join $d $view b.res]; set fh [open $f]; set t [read $fh]; close $fh
            set fh [open $f w]; puts -nonewline $fh [regsub -line {^ff_-40_1.89 thd .*\n} $t ""]; close $fh
        }
    }
    lassign [check $d] n txt
    set shown [expr {$val eq "" ? "no line" : "{$val}"}]
    test::ok "check: ff thd $case ($shown) is MISSING in both views, never PASS" \
        [expr {$n eq {15 0 2} && [outcome ff_-40_1.89] eq "MISSING"}] "$n\n$txt"
}
# compare (sch beside pex): the strict row at -40.0 in pex fails, -40.001 passes
# (rows with sch:pvt and pex:pvt: t.thd and t.att, 3 points each; no pex:mc)
foreach {case ff want} {good -41 {6 0 0} atlim -40.0 {5 1 0} minf -INF {5 0 1}} {
    set ch [open [file join $dir $case compare.log] w]
    set n [spec::compare $tab [file join $dir $case] sch pex ci $ch]
    close $ch
    test::ok "compare sch/pex, ff thd $ff: $want (PASS FAIL MISSING on pex)" [expr {$n eq $want}] $n
}
# the unmet gate: a strict row at its limit fails it unless listed; listed, it is UNMET
# (a project tree of the test's own: block t with this table, its list naming block t only)
proc gate {d list} {
    set tree [file join $d tree]; file delete -force $tree; file mkdir [file join $tree t]
    file copy $::tab [file join $tree t spec.tcl]
    set lf [file join $tree unmet.tcl]
    # no full-run datasheet here: its points off the CI set are listed as such (fullrun)
    set fr [join [lmap r {t.thd t.att} { join [lmap v {sch pex} { string cat "fullrun $r $v * r0" }] \n }] \n]
    set fh [open $lf w]; puts $fh "blocks t\nreason r0 {no full run of this table}\nreason r1 {a written reason}\n$fr\n$list"; close $fh
    set g [file join $d gate]; file delete -force $g; file mkdir $g
    file copy [file join $d sch] [file join $d pex] $g
    file mkdir [file join $g t]; file rename [file join $g sch] [file join $g pex] [file join $g t]
    test::run [file join $::root lib unmet.tcl] -set ci -views {sch pex} -results $g -list $lf -root $tree
}
lassign [gate [file join $dir good] ""] code out
test::ok "gate: all within (strict row at -40.001) passes" [expr {$code == 0 && [regexp {(?n)^\d+ passed, 0 failed$} $out] && [regexp {unmet list: 4 entries \(unmet 0, fullrun 4,} $out]}] $out
lassign [gate [file join $dir atlim] ""] code out
test::ok "gate: strict row at exactly -40 not listed -> UNLISTED, gate fails" \
    [expr {$code == 1 && [regexp {GATE UNLISTED: unmet t.thd sch ff_-40_1.89} $out] && [regexp {GATE UNLISTED: unmet t.thd pex ff_-40_1.89} $out]}] $out
lassign [gate [file join $dir atlim] "unmet t.thd sch ff_-40_1.89 r1\nunmet t.thd pex ff_-40_1.89 r1"] code out
test::ok "gate: the same, listed -> UNMET, gate passes" [expr {$code == 0 && [regexp {unmet list: 6 entries \(unmet 2, fullrun 4,} $out]}] $out
lassign [gate [file join $dir seed] ""] code out
test::ok "gate: a seed at exactly -40 -> mc UNLISTED" [expr {$code == 1 && [regexp {GATE UNLISTED: unmet t.thd sch mc} $out]}] $out
lassign [gate [file join $dir text] "unmet t.thd sch ff_-40_1.89 r1"] code out
test::ok "gate: a garbled figure is MISSING even when listed, gate fails" [expr {$code == 1 && [regexp {GATE MISSING: unmet t.thd sch ff_-40_1.89} $out]}] $out
test::done
