# OTA bench pipeline: at typical the bench on the xschem netlist reports every figure the
# OTA spec table reads; on a planted fault (the N cells' composite gates tied to vss, so
# no Vcn reaches the target Gm) the Vcn search reports nothing and the checker says MISSING.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need_filter_hand
source [file join $root ota bench.tcl]

set net [xschem::netlist [file join $root ota ota.sch] [file join $root run netlist sub] sub]
set res [ota_bench::finish [ngspice::run -block tests -view sch -name ota_typ \
    -circuit [ota_bench::circuit $net] -control [ota_bench::control] -timeout 600]]
set f [dict get $res $corners::typical]
foreach k {vcn vcp np_err gm eps_worst iq gm_rout phase_24} {
    test::ok "figure $k reported ([expr {[dict exists $f $k] ? [dict get $f $k] : "-"}])" [dict exists $f $k]
}

set fh [open $net]; set txt [read $fh]; close $fh
set bad [file join $root run tests ota_fault.spice]
set fh [open $bad w]; puts $fh [string map {"xc in ref a b vcn vss ncell" "xc in ref a b vss vss ncell"} $txt]; close $fh
test::ok "fault planted in the netlist copy" [string match "*xc in ref a b vss vss ncell*" [read [open $bad]]]
set res [ota_bench::finish [ngspice::run -block tests -view sch -name ota_fault \
    -circuit [ota_bench::circuit $bad] -control [ota_bench::control] -timeout 600]]
test::ok "Vcn search fails on the planted fault" [expr {![dict exists [dict get $res $corners::typical] vcn]}]
test::done
