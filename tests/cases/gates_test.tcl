# "A check that can't run fails": each gate is fed an input it cannot judge (removed, garbled,
# not a finite number, cut short) and must fail; where it has a limit, the case at the limit
# passes and the case just past it fails. Gates: the ngspice driver's parser (collect, load),
# the spec checker's results reader, the filter bench's ripple/stopband windows, the layout
# sign-off (Magic exit, DRC counts, stale netlists), tests/run.tcl's counting and arguments,
# the Makefile's gate steps, and every script's options (env::opts).
# Cost: about 30 s on 2 cores (two small ngspice runs, three Magic runs, ~30 tclsh starts),
# after the hand stage (two scripts read its results when they load).
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. lib testing.tcl]
source [file join $here .. .. lib ngspice.tcl]
source [file join $here .. .. lib spec.tcl]
source [file join $here .. .. lib signoff.tcl]
source [file join $here .. .. filter bench.tcl]
set root $test::root
test::need hand
set D [test::dir gates]
proc put {f txt} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $txt; close $fh }
proc get {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc err {script} { expr {[catch {uplevel 1 $script} e] ? $e : ""} }
# a point's __error__ ("" when none), a point's figures ({} when none)
proc why {r pt} { expr {[dict exists $r $pt __error__] ? [dict get $r $pt __error__] : ""} }
proc pt {r pt} { expr {[dict exists $r $pt] ? [dict get $r $pt] : {}} }

# ---------------------------------------------------------------- 1, 3. ngspice::collect
# fed job logs directly (no ngspice): figures, non-finite values, @@E, a job cut short
proc collect {status lines {pts {p1 p2}}} {
    array unset ngspice::jobs
    set ngspice::jobs(0,lines) $lines; set ngspice::jobs(0,status) $status
    ngspice::collect [list [list tt 1.8 $pts {}]]
}
set big 1.7976931348623157e308
set r [collect ok [list "@@P p1" "@@R a 1.5" "@@R n nan" "@@R m -NAN" "@@R i inf" "@@R d -INF" "@@R e" \
    "@@R h 1.8e308" "@@R x $big" "@@E w empty passband window" "@@P p2" "@@R a 2"]]
test::ok "collect: a finite figure is kept (1.5)" [expr {[dict get $r p1 a] == 1.5}]
test::ok "collect: at the limit, the largest finite double is a figure" [expr {[dict exists $r p1 x]}]
foreach {f t} {n nan m -NAN i inf d -INF e "no value" h 1.8e308} {
    test::ok "collect: '$t' is no figure, the point's __error__ names $f and its text" \
        [expr {![dict exists $r p1 $f] && [string first "$f is not a finite number ($t)" [why $r p1]] >= 0}] [pt $r p1]
}
test::ok "collect: an @@E line names its figure and reason" [string match "*w not measured: empty passband window*" [why $r p1]]
test::ok "collect: the other point is untouched" [expr {[pt $r p2] eq {a 2}}] [pt $r p2]
set lines [list "@@P p1" "@@R a 1" "@@P p2" "@@R a 2" "@@R b 3"]
set r [collect ok $lines]
test::ok "collect: a job that ended well keeps its last point (limit)" [expr {[pt $r p2] eq {a 2 b 3}}] $r
foreach st {"ngspice exit 3" "timeout after 17 s"} {
    set r [collect $st $lines]
    test::ok "collect: $st: the cut point keeps no figure, its reason is the status" \
        [expr {[pt $r p2] eq [list __error__ $st] && [pt $r p1] eq {a 1}}] $r
}
set r [collect "ngspice exit 3" [list "@@P p1" "@@R a 1"] {p1 p2}]
test::ok "collect: a point never reached is MISSING with the status" [expr {[why $r p2] eq "ngspice exit 3" && ![dict exists $r p1 a]}] $r

# ngspice::load: non-finite values are no figures, a line that is not 'point figure value' an error
put $D/load.res "tt a 1\ntt b nan\ntt c -INF\nss __error__ {timeout after 30 s}\n"
set r [ngspice::load $D/load.res]
test::ok "load: finite kept, nan and -INF named in __error__" [expr {[dict get $r tt a] == 1 && ![dict exists $r tt b] && \
    [string match "b is not a finite number (nan); c is not a finite number (-INF)" [why $r tt]]}] $r
put $D/load2.res "tt a 1\ntt b\n"
test::ok "load: a garbled line is an error naming file and line" [string match "*load2.res:2: *" [err {ngspice::load $D/load2.res}]]
test::ok "ngspice::run: an unknown option is refused" [string match "*unknown option -seed*" \
    [err {ngspice::run -block tests/gates -name x -seed {1 2}}]]

# real ngspice: a job that exits 3 after its first figure (the cut point's figure dropped)
set r [ngspice::run -block tests/gates -name crash -circuit "R1 a 0 1k\nV1 a 0 1\n" -control "op\necho @@R x 1\nquit 3"]
test::ok "ngspice exit 3 after a figure: the point MISSING with the job's status" \
    [expr {[pt $r tt_27_1.80] eq {__error__ {ngspice exit 3}}}] $r

# ---------------------------------------------------------------- 4. filter bench windows
# An RC low-pass whose corner scales with 1/vdd, through the bench's own control text: at tt
# each window holds exactly one sweep point (the limit: figures), at ff the passband window and
# at ss the stopband window hold none (no figure, MISSING with the reason). The same run echoes
# 10*log10(0) and -INF - -INF (ngspice prints -INF, -NAN): no figures.
set f3tt 1.00758e6
set tune [dict create]
foreach pt [corners::set_of ci] { dict set tune $pt {1.4 0.4} }
# fp = 1005.8 Hz: between the sweep's first two points (1000, 1011.6 Hz); fs = 19.9 MHz:
# between its last two (19.77, 20 MHz); at ff (vdd 1.89 V) fp falls below 1 kHz, at ss (1.71 V) fs above 20 MHz
set ctl [filter_bench::control $tune [expr {1005.8 / $f3tt}] [expr {1.99e7 / $f3tt}]]
append ctl "let z = 0\nlet l = 10*log10(z)\nlet q = l - l\necho @@R db0 \$&l\necho @@R nan \$&q\n"
set w [ngspice::run -block tests/gates -name win -points [corners::set_of ci] -control $ctl \
    -circuit "Vvcn vcn 0 1.4\nVvcp vcp 0 0.4\nVin in 0 dc 0 ac 1\nR1 in out {100k*vdd/1.8}\nC1 out 0 1.59155p\n"]
# the premise, from the sweep the run wrote: points inside each window
proc inwin {pt} {
    global w
    set fr {}
    foreach l [split [string trim [get [file join $::D sch win ${pt}_ac.txt]]] \n] { lappend fr [lindex $l 0] }
    set fp [dict get $w $pt fp]; set fs [dict get $w $pt fs]
    list [llength [lmap f $fr {expr {$f <= $fp ? 1 : [continue]}}]] [llength [lmap f $fr {expr {$f >= $fs ? 1 : [continue]}}]]
}
test::ok "window premise: tt 1 point in each window, ff none in the passband, ss none in the stopband" \
    [expr {[lindex [inwin tt_27_1.80] 0] == 1 && [lindex [inwin tt_27_1.80] 1] == 1 && [lindex [inwin ff_-40_1.89] 0] == 0 \
    && [lindex [inwin ss_125_1.71] 1] == 0}] "tt [inwin tt_27_1.80] ff [inwin ff_-40_1.89] ss [inwin ss_125_1.71]"
test::ok "window: one sweep point in each window gives ripple and stop (limit)" \
    [expr {[dict exists $w tt_27_1.80 ripple] && [dict exists $w tt_27_1.80 stop] && [dict get $w tt_27_1.80 ripple] == 0}] [pt $w tt_27_1.80]
test::ok "window: an empty passband window gives no ripple (reason named), stop kept" \
    [expr {![dict exists $w ff_-40_1.89 ripple] && [dict exists $w ff_-40_1.89 stop] && \
    [string match "*ripple not measured: empty passband window*" [why $w ff_-40_1.89]]}] [pt $w ff_-40_1.89]
test::ok "window: an empty stopband window gives no stop (reason named), ripple kept" \
    [expr {![dict exists $w ss_125_1.71 stop] && [dict exists $w ss_125_1.71 ripple] && \
    [string match "*stop not measured: empty stopband window*" [why $w ss_125_1.71]]}] [pt $w ss_125_1.71]
test::ok "ngspice -INF and -NAN are no figures, named" [expr {![dict exists $w tt_27_1.80 db0] && ![dict exists $w tt_27_1.80 nan] && \
    [regexp {db0 is not a finite number \(-INF\).*nan is not a finite number \(-?NAN\)} [why $w tt_27_1.80]]}] [pt $w tt_27_1.80]
# and the spec check of the bench's figures: MISSING with the window's reason
put $D/win/spec.tcl "spec::row t.ripple -unit dB -max 1 -requirement 1 -at {sch:pvt} -meas {sch win.ripple}\n"
lassign [test::run [file join $root lib check.tcl] -block t -table $D/win/spec.tcl -results $D -views sch] code out
test::ok "spec check: ripple PASS at tt, MISSING (empty passband window) at ff: exit 1" [expr {$code == 1 && \
    [regexp {t.ripple\s+sch\s+tt_27_1.80\s.*PASS} $out] && [regexp {ff_-40_1.89.*MISSING \(.*empty passband window} $out]}] $out

# ---------------------------------------------------------------- 2. spec::results
file copy [file join $here checker res_pass] $D/res
put $D/res/sch/ac.res "tt_27_1.80 gain -6.1\nss_125_1.71 gain -$big\nff_-40_1.89 gain -1.8e308\n"
put $D/res/sch/dc.res "tt_27_1.80 gm nan\nss_125_1.71 gm -INF\nff_-40_1.89 __error__ {ngspice exit 1}\n"
set r [spec::results $D/res/sch]
test::ok "results: at the limit -1.797e308 is a figure; -1.8e308 (-Inf) is not, named" [expr {[dict exists $r ac ss_125_1.71 gain] && \
    ![dict exists $r ac ff_-40_1.89 gain] && [why [pt $r ac] ff_-40_1.89] eq "gain is not a finite number (-1.8e308)"}] $r
test::ok "results: nan, -INF no figures; an __error__ line kept" [expr {[pt [pt $r dc] tt_27_1.80] eq {__error__ {gm is not a finite number (nan)}} \
    && ![dict exists $r dc ss_125_1.71 gm] && [why [pt $r dc] ff_-40_1.89] eq "ngspice exit 1"}] $r
set chk [list [file join $root lib check.tcl] -block t -table [file join $here checker spec.tcl] -results $D/res -views {hand sch} -set ci]
lassign [test::run {*}$chk] code out
test::ok "check: the -1.797e308 gain FAILs (judged), the others MISSING with their reasons" [expr {$code == 1 && \
    [regexp {t.gain\s+sch\s+ss_125_1.71.*FAIL} $out] && [regexp {t.gm\s+sch\s+tt_27_1.80.*MISSING \(gm is not a finite number \(nan\)\)} $out] \
    && [regexp {ff_-40_1.89.*MISSING \(gain is not a finite number} $out]}] $out
foreach {what line} {"a two-field line" "hand gain" "a four-field line" "hand gain -6 dB" "an unbalanced line" "hand gain \{4"} {
    put $D/res/hand/hand.res "hand gain -6.01\n$line\n"
    lassign [test::run {*}$chk] code out
    test::ok "check: $what in a .res makes the results unusable (exit 1, file and line named)" \
        [expr {$code == 1 && [string match "*hand.res:2: not 'point figure value'*" $out]}] $out
}
put $D/res/hand/hand.res "\nhand gain -6.01\n"
lassign [test::run {*}$chk] code out
test::ok "check: a blank line holds no figure and is no error (hand gain still read)" [regexp {t.gain\s+hand\s+hand\s+-6.01\s.*PASS} $out] $out

# ---------------------------------------------------------------- 8. options (env::opts)
test::ok "env::opts: defaults, then the given values" [expr {[env::opts {-a 1 -b 2} {-b 3}] eq {-a 1 -b 3}}]
foreach {why a} {"unknown option -c" {-c 3} "odd option count" {-a} "missing option -k" {}} {
    test::ok "env::optcheck refuses: $why" [string match "$why*" [env::optcheck {-a 1} $a -k]]
}
foreach s {core/bench.tcl core/datasheet.tcl devices/sqlaw.tcl filter/bench.tcl filter/datasheet.tcl filter/hand.tcl
        filter/noise.tcl filter/parasitics.tcl ota/bench.tcl ota/datasheet.tcl ota/hand.tcl r2r/bench.tcl r2r/datasheet.tcl
        r2r/hand.tcl tuning/bench.tcl tuning/hand.tcl lib/check.tcl filter/caparray.tcl filter/layout.tcl core/layout.tcl} {
    lassign [test::run [file join $root $s] -bogus 1] code out
    test::ok "$s -bogus 1: exit 2, unknown option" [expr {$code == 2 && [string match "*unknown option -bogus*" $out]}] $out
}
foreach s {ota/layout.tcl tuning/layout.tcl} {
    lassign [test::run [file join $root $s] drc -bogus 1] code out
    test::ok "$s drc -bogus 1: exit 2" [expr {$code == 2 && [string match "*unknown option -bogus*" $out]}] $out
}
lassign [test::run [file join $root lib check.tcl] -block ota -view hand] code out
test::ok "lib/check.tcl -view (for -views): exit 2, not a check of the default view" [expr {$code == 2 && ![string match "*spec check*" $out]}] $out
lassign [test::run [file join $root lib check.tcl] -views hand] code out
test::ok "lib/check.tcl without -block: exit 2" [expr {$code == 2 && [string match "*missing option -block*" $out]}] $out
lassign [test::run [file join $root ota bench.tcl] -set] code out
test::ok "ota/bench.tcl -set (no value): exit 2" [expr {$code == 2 && [string match "*odd option count*" $out]}] $out

source [file join $here gates tools.tcl]
# test::readres (what tests read hand results with): a finite number is taken, a non-finite one
# or a line of another shape is refused with the file and line
foreach {txt ok what} {
    "a 1.5\np x 2\n" 1 "finite values, both line forms"
    "a nan\n" 0 "nan" "a -INF\n" 0 "-INF" "p a inf\n" 0 "inf" "a 1e999\n" 0 "1e999"
    "a\n" 0 "a lone name" "p a b c\n" 0 "four fields"} {
    put $D/readres.res $txt
    set good [expr {![catch {test::readres $D/readres.res} e]}]
    test::ok "test::readres: $what [expr {$ok ? "taken" : "refused"}]" [expr {$good == $ok}] $e
}

test::done
