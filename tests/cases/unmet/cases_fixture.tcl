# A deliberate test fixture (not a test of the project): checks the cases of $CASES (a Tcl list
# ID CONDITION ID CONDITION ...) with test::ok -id, in that order, then test::done; unmet_test.tcl runs it with
# its own run root ($HL_RUN) and unmet list ($HL_UNMET_LIST) to exercise the listed-case rules.
source [file join [file dirname [info script]] .. .. .. lib testing.tcl]
foreach {id cond} $::env(CASES) { test::ok -id $id "fixture case $id" $cond "planted" }
test::done
