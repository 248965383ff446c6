# Post-layout OTA: ota/ota.mag extracted (C + coupling, lib/signoff.tcl) into a .subckt with
# the schematic's ports, run unchanged through the OTA bench at the CI points and 5 seeds (stage
# pex_ota of tests/benches.tcl, the results the unmet gate reads): every figure the spec table
# reads is reported at typical, and the extracted Gm and Vcn lie near the schematic's (stage
# sch_ota; a broken extraction would not). Planted fault (issue 5): the v1 N cell's composite
# PMOS (M52, W 17.8 um) halved in a copy of the extracted netlist moves the tuned Vcn and
# the N/P match well beyond the extraction's own difference.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need sch_ota pex_ota
source [file join $root ota bench.tcl]

set out [test::dir ota_pex]
set pexnet [file join $env::run ota pex ota.spice]
set fh [open $pexnet]; set txt [read $fh]; close $fh
set ndev [regexp -all -line -nocase {^X\S*\s} $txt]
set ports [dict get [xschem::subckts [file join $env::run ota pex lvs_netlist ota.spice]] ota ports]
test::ok "extraction of ota.mag: .subckt ota with the schematic's ports in order" [regexp -line "^\\.subckt ota [join $ports]\$" $txt]
test::ok "extracted devices = schematic devices (128: 124 transistors, 52 of them dummies, and 4 MIMs)" [expr {$ndev == 128}] $ndev

# the OTA bench at typical on a netlist (plus extra circuit lines) in view NAME of the test's own;
# with seeds, Monte Carlo: returns the typical point's figures, or with seeds the whole result
proc typ {name net {extra ""} {seeds {}}} {
    set r [ota_bench::finish [ngspice::run -block tests -view $name -name ota -circuit "[ota_bench::circuit $net]$extra" \
        -control [ota_bench::control] -points [corners::set_of typ] -seeds $seeds]]
    if {![llength $seeds]} { return [dict get $r $corners::typical] }
    return $r
}
set S [ngspice::load [file join $env::run ota sch ota.res]]
set X [ngspice::load [file join $env::run ota pex ota.res]]
set s [dict get $S $corners::typical]
set x [dict get $X $corners::typical]
foreach k {vcn vcp np_err gm eps_worst iq gm_rout phase_24} {
    test::ok "pex: figure $k reported ([expr {[dict exists $x $k] ? [dict get $x $k] : "-"}], schematic [expr {[dict exists $s $k] ? [dict get $s $k] : "-"}])" [dict exists $x $k]
}
set dvcn [expr {abs([dict get $x vcn] - [dict get $s vcn])}]
test::ok [format "pex: Vcn within 20 mV of the schematic's (%.1f mV)" [expr {$dvcn*1e3}]] [expr {$dvcn < 0.02}]
set dgm [expr {abs([dict get $x gm] / [dict get $s gm] - 1)}]
test::ok [format "pex: Gm(0) within 10 %% of the schematic's (%.1f %%)" [expr {$dgm*100}]] [expr {$dgm < 0.1}]

# planted fault on a copy of the extracted netlist
# the v1 N cell: its follower M1 (nfet_01v8_lvt, W 0.42, gate v1) has its source on x1; the
# composite PMOS M52 has its gate on x1 and its drain on vss
set x1 ""
foreach l [split $txt \n] {
    # (drain and source may come in either order: the source is the one tied to the body)
    if {[regexp -nocase {^X\S+\s+(\S+)\s+v1\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8_lvt\s.*w=0\.42\s} $l -> d s b]} {
        set x1 [expr {$d eq $b ? $d : $s}]
    }
}
set n 0; set lines {}
foreach l [split $txt \n] {
    if {!$n && $x1 ne "" && [regexp -nocase {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__pfet_01v8_lvt\s.*w=17\.8\s} $l -> d g s]
        && $g eq $x1 && ($d eq "vss" || $s eq "vss")} {
        regsub {w=17\.8} $l {w=8.9} l; incr n
    }
    lappend lines $l
}
set bad [file join $out ota_fault.spice]
set fh [open $bad w]; puts -nonewline $fh [join $lines \n]; close $fh
test::ok "fault planted: the v1 N cell's composite PMOS M52 W 17.8 -> 8.9 um (gate on $x1)" [expr {$n == 1}]
# and, in the same run, a 10 fF capacitor across the inputs that the bench's cx must read
set f [typ pexfault $bad "Cplant v1 v2 10f\n"]
set dv [expr {[dict exists $f vcn] ? abs([dict get $f vcn] - [dict get $x vcn]) : 1}]
set dnp [expr {[dict exists $f np_err] ? abs([dict get $f np_err] - [dict get $x np_err]) : 1}]
test::ok [format "fault caught: tuned Vcn moves %.1f mV (> 3x the extraction's %.1f mV) or N/P match moves %.2f %%" \
    [expr {$dv*1e3}] [expr {$dvcn*1e3}] [expr {$dnp*100}]] [expr {$dv > max(0.01, 3*$dvcn) || $dnp > 0.02}]
set cx [dict get $x cx]
test::ok [format "pex: input-to-input capacitance cx %.3g fF below 1 fF (the filter's hand analysis absorbs none)" [expr {$cx*1e15}]] [expr {abs($cx) < 1e-15}]
set cxf [expr {[dict exists $f cx] ? [dict get $f cx] : 0}]
test::ok [format "fault caught: a planted 10 fF across v1-v2 reads cx %.3g fF (9..11) and fails the 1 fF check" [expr {$cxf*1e15}]] \
    [expr {abs($cxf - 10e-15) < 1e-15 && !(abs($cxf) < 1e-15)}]

# Monte Carlo on the extracted view (make ota-pex -seeds): the _mm sections' mismatch reaches
# the extracted devices (kit subcircuits with their drawn W/L), so two seeds tune to different
# Vcn. Planted fault: mismatch off (.param mismatch_factor=0 after the .lib line) makes the
# seeds agree, and the same expression fails.
proc vcns {r} { lmap k {1 2} { expr {[dict exists $r $corners::typical#s$k vcn] ? [dict get $r $corners::typical#s$k vcn] : "-"} } }
proc spread {v} { expr {"-" ni $v && abs([lindex $v 0] - [lindex $v 1]) > 1e-3} }
set v [vcns $X]
test::ok "pex MC: seeds 1 and 2 tune to different Vcn (> 1 mV apart: $v)" [spread $v]
set v0 [vcns [typ pexmc0 $pexnet "\n.param mismatch_factor=0\n" {1 2}]]
test::ok "fault caught: mismatch off, seeds agree ($v0) and the spread check fails" [expr {"-" ni $v0 && ![spread $v0]}]
test::done
