# OTA bench pipeline: at every CI point the bench on the xschem netlist (stage sch_ota of
# tests/benches.tcl) reports every figure the OTA spec table reads; on a planted fault (the N
# cells' composite gates tied to vss, so no Vcn reaches the target Gm) the Vcn search reports
# nothing and the checker says MISSING.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need sch_ota
source [file join $root ota bench.tcl]

set res [ngspice::load [file join $env::run ota sch ota.res]]
foreach pt [corners::set_of ci] {
    set f [expr {[dict exists $res $pt] ? [dict get $res $pt] : {}}]
    set miss [lmap k {vcn vcp np_err gm eps_worst iq gm_rout phase_24 cin cout cx} {expr {[dict exists $f $k] ? [continue] : $k}}]
    test::ok "$pt: every figure reported" [expr {![llength $miss]}] "missing $miss"
}

set net [xschem::netlist [file join $root ota ota.sch] [file join [test::dir ota_bench] netlist] sub]
set fh [open $net]; set txt [read $fh]; close $fh
set bad [file join $env::run tests ota_bench ota_fault.spice]
set fh [open $bad w]; puts $fh [string map {"xc in ref a b vcn vss ncell" "xc in ref a b vss vss ncell"} $txt]; close $fh
test::ok "fault planted in the netlist copy" [string match "*xc in ref a b vss vss ncell*" [read [open $bad]]]
set res [ota_bench::finish [ngspice::run -block tests -view sch -name ota_fault \
    -circuit [ota_bench::circuit $bad] -control [ota_bench::control]]]
test::ok "Vcn search fails on the planted fault" [expr {![dict exists [dict get $res $corners::typical] vcn]}]
test::done
