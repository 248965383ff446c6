# Spec checker: tclsh lib/check.tcl -block B ?-views {hand sch}? ?-set ci|full? ?-results DIR? ?-table FILE?
#   ?-compare {sch pex}? (rows checked in both views, side by side; exit status from the second)
# Prints measured, limit, brief, margin, PASS/FAIL per row x view x point; exits 1 on any
# FAIL or missing figure.
source [file join [file dirname [info script]] env.tcl]
source [file join [file dirname [info script]] spec.tcl]
array set o {-views {hand} -set ci}
array set o $argv
if {![info exists o(-block)]} { puts stderr "usage: check.tcl -block B ..."; exit 2 }
if {![info exists o(-table)]}   { set o(-table) [file join $env::root $o(-block) spec.tcl] }
if {![info exists o(-results)]} { set o(-results) [file join $env::run $o(-block)] }
if {[info exists o(-compare)]} {
    lassign [spec::compare $o(-table) $o(-results) {*}$o(-compare) $o(-set)] p f m
} else {
    lassign [spec::check $o(-table) $o(-results) $o(-views) $o(-set)] p f m
}
exit [expr {$f + $m > 0}]
