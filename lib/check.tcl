# Spec checker: tclsh lib/check.tcl -block B ?-views {hand sch}? ?-set ci|full? ?-results DIR? ?-table FILE?
#   ?-compare {sch pex}? (rows checked in both views, side by side; exit status from the second)
# Prints measured, limit, requirement, margin, PASS/FAIL per row x view x point; exits 1 on any
# FAIL or missing figure, and on results it cannot read (a line that is not "point figure
# value"); exits 2 on an unknown or misspelled option (env::opts), never checking a default
# view in its place.
source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] spec.tcl]
array set o [env::opts {-views {hand} -set ci -table "" -results "" -compare ""} $argv -block]
if {$o(-table) eq ""}   { set o(-table) [file join $env::root $o(-block) spec.tcl] }
if {$o(-results) eq ""} { set o(-results) [file join $env::run $o(-block)] }
if {[catch {
    if {$o(-compare) ne ""} {
        lassign [spec::compare $o(-table) $o(-results) {*}$o(-compare) $o(-set)] p f m
    } else {
        lassign [spec::check $o(-table) $o(-results) $o(-views) $o(-set)] p f m
    }
} err]} { puts stderr "lib/check.tcl: $err"; exit 1 }
exit [expr {$f + $m > 0}]
