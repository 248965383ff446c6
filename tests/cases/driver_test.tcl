# ngspice driver tests: seed reproducibility, seeds differ, and a hanging deck is ended by
# the driver's guard and reported as a timeout (never a hang). No check reads elapsed time.
set here [file dirname [info script]]
source [file join $here .. .. lib testing.tcl]
source [file join $here .. .. lib ngspice.tcl]
source [file join $here .. .. devices sqlaw.tcl]

set fig kp_nfet_01v8_L1_b0
set a [ngspice::run -block tests -name seedA -circuit [sqlaw::circuit [sqlaw::group 0]] -control [sqlaw::control [sqlaw::group 0]] -seeds {1 2}]
set b [ngspice::run -block tests -name seedB -circuit [sqlaw::circuit [sqlaw::group 0]] -control [sqlaw::control [sqlaw::group 0]] -seeds {1 2}]
set a1 [dict get $a tt_27_1.80#s1 $fig]; set b1 [dict get $b tt_27_1.80#s1 $fig]
set a2 [dict get $a tt_27_1.80#s2 $fig]
test::ok "same seed gives the same figure twice ($a1 = $b1)" [expr {$a1 == $b1}]
test::ok "two seeds differ ($a1 vs $a2)" [expr {$a1 != $a2}]

set pvt [ngspice::run -block tests -name pvt -circuit [sqlaw::circuit [sqlaw::group 0]] -control [sqlaw::control [sqlaw::group 0]] \
    -points [corners::set_of ci]]
set vt_ss [dict get $pvt ss_125_1.71 vt_nfet_01v8_L1_b0]; set vt_ff [dict get $pvt ff_-40_1.89 vt_nfet_01v8_L1_b0]
test::ok "corners reach the deck (Vt ss/125 $vt_ss != ff/-40 $vt_ff)" [expr {$vt_ss != $vt_ff}]
# one thread per ngspice: the run folder's .spiceinit (the kit's, copied) ends with the line
# that stops ngspice 45 from starting 2 OpenMP threads (OMP_NUM_THREADS has no effect)
set fh [open [file join $env::run tests sch pvt .spiceinit]]; set si [read $fh]; close $fh
test::ok "the run folder's .spiceinit ends with set num_threads=1" [regexp {\nset num_threads=1\s*$} $si]

# the guard, not a time: the deck never ends on its own, so only the driver's timeout can end it
set h [ngspice::run -block tests -name hang -timeout 2 \
    -circuit "Vdd vdd 0 {vdd}\nR1 vdd a 1k\nC1 a 0 1p\n" -control "tran 1f 1m\necho @@R x 1" \
    -points [corners::set_of typ]]
test::ok "hanging deck reported as timeout" \
    [string match "timeout*" [dict get $h tt_27_1.80 __error__]] [dict get $h tt_27_1.80]
test::done
