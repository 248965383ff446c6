# Post-layout filter: filter/filter.mag (seven OTA instances + the MIM array) extracted with
# C + coupling (lib/signoff.tcl) into .subckt filter with the schematic's ports; the extracted
# OTA through the OTA bench at typical and the two CI extremes gives the tuned Vcn/Vcp, and the
# extracted filter runs unchanged through the AC bench there (stages pex_extract, pex_ota,
# pex_filter of tests/benches.tcl: the results the unmet gate reads); the rows of
# filter/spec.tcl read from the AC bench are printed per point. Planted fault: the composite
# transistors (M52 + M51) of OTA1's v2 P-gm cell at half width in a copy of the extracted
# netlist: from a baseline inside the cutoff row's limits (typical) the faulted cutoff must
# fall outside them.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need pex_filter
source [file join $root lib signoff.tcl]
source [file join $root lib spec.tcl]
source [file join $root lib ngspice.tcl]

set out [test::dir filter_pex]
foreach {blk n} {ota 128 filter 1238} {
    set f [file join $env::run $blk pex $blk.spice]
    set fh [open $f]; set txt [read $fh]; close $fh
    set ports [dict get [xschem::subckts [file join $env::run $blk pex lvs_netlist $blk.spice]] $blk ports]
    set ndev [regexp -all -line -nocase {^X\S*\s} $txt]
    test::ok "extraction of $blk/$blk.mag: .subckt $blk with the schematic's ports in order, $ndev devices, C" \
        [expr {[regexp -line "^\\.subckt $blk [join $ports]\$" $txt] && [regexp -line -nocase {^C\S*\s} $txt]}]
}
set flt [file join $env::run filter pex filter.spice]

# the OTA pin capacitances filter/hand.tcl absorbs into the node capacitors (its -cin/-cout
# defaults) must stay those of the extracted OTA (within 10 % at every CI point): a layout
# change that moves them leaves the filter's capacitors stale
set fh [open [file join $root filter hand.tcl]]; set htxt [read $fh]; close $fh
regexp {\-cin (\S+) -cout ([0-9.e+-]+)} $htxt -> hcin hcout
set ores [ngspice::load [file join $env::run ota pex ota.res]]
set okc 1; set got {}
foreach pt [corners::set_of ci] {
    foreach {fig h} [list cin $hcin cout $hcout] {
        set v [expr {[dict exists $ores $pt $fig] ? [dict get $ores $pt $fig] : 0}]
        lappend got "$pt $fig [format %.1f [expr {$v*1e15}]] fF"
        if {abs($v / $h - 1) > 0.1} { set okc 0 }
    }
}
test::ok "extracted OTA pin capacitances within 10 % of filter/hand.tcl's (cin [expr {$hcin*1e15}] fF, cout [expr {$hcout*1e15}] fF)" $okc [join $got {; }]

# the cutoff and gain rows of the spec table, applied to one AC run of the extracted filter
set rows [spec::load [file join $root filter spec.tcl]]
# the AC bench on a netlist at a set: its own view (pextest) in the test's run root, tuned with
# the extracted OTA's Vcn/Vcp (filter/bench.tcl reads them from ota/<view>/ota.res)
file mkdir [file join $env::run ota pextest]
file copy -force [file join $env::run ota pex ota.res] [file join $env::run ota pextest ota.res]
proc ac {net set} {
    lassign [test::run [file join $::root filter bench.tcl] -set $set -view pextest -netlist $net] code log
    set r [ngspice::load [file join $env::run filter pextest ac.res]]
    file delete [file join $env::run filter pextest ac.res]
    return $r
}
proc row {r name fig} {
    set row [dict get $::rows $name]
    if {![dict exists $r $fig]} { return [list MISSING -] }
    set v [expr {[dict get $r $fig] * [dict get $row -scale]}]
    return [list [expr {[spec::passes $row $v] ? "PASS" : "FAIL"}] [format %.4g $v]]
}
set all [ngspice::load [file join $env::run filter pex ac.res]]
puts [format "   %-16s %-12s %10s %16s %s" row point measured limit result]
foreach pt [corners::set_of ci] {
    foreach {name fig} {filter.gain_pb gain_pb filter.ripple ripple filter.stopband stop filter.f3db_nom f3db} {
        set r [expr {[dict exists $all $pt] ? [dict get $all $pt] : {}}]
        lassign [row $r $name $fig] ok v
        puts [format "   %-16s %-12s %10s %16s %s" $name $pt $v [spec::limit_text [dict get $rows $name]] $ok]
    }
}
test::ok "extracted filter: AC figures at typical and both CI extremes" \
    [expr {[llength [lmap pt [corners::set_of ci] {expr {[dict exists $all $pt f3db] ? 1 : [continue]}}]] == 3}]
set good [dict get $all $corners::typical]
lassign [row $good filter.f3db_nom f3db] ok v
test::ok "extracted filter: cutoff row passes at typical ($v MHz, [spec::limit_text [dict get $rows filter.f3db_nom]]): the fault's baseline" [expr {$ok eq "PASS"}]
puts "   extracted filter at typical: gain_pb [lindex [row $good filter.gain_pb gain_pb] 1] dB, ripple [dict get $good ripple] dB, stop [dict get $good stop] dB"

# planted fault: OTA1's v2 P cell is the one whose follower (pfet_01v8_lvt W 0.97) has its gate
# on the filter input; its composite: M52 (nfet_01v8_lvt W 3.7, gate x1), M51 (pfet_01v8_lvt
# W 17.8, gate vcp, body = M52's body s5)
set fh [open $flt]; set lines [split [read $fh] \n]; close $fh
set x1 ""; set s5 ""; set n 0
foreach l $lines {
    if {[regexp -nocase {^X\S+\s+(\S+)\s+in\s+(\S+)\s+(\S+)\s+sky130_fd_pr__pfet_01v8_lvt\s.*w=0\.97\s} $l -> d s b]} {
        set x1 [expr {$d eq $b ? $d : $s}]
    }
}
set mod {}
foreach l $lines {
    if {$x1 ne "" && [regexp -nocase {^X\S+\s+\S+\s+(\S+)\s+\S+\s+(\S+)\s+sky130_fd_pr__nfet_01v8_lvt\s.*w=3\.7\s} $l -> g b] && $g eq $x1} {
        set s5 $b; regsub {w=3\.7} $l {w=1.85} l; incr n
    }
    lappend mod $l
}
set lines $mod; set mod {}
foreach l $lines {
    if {$s5 ne "" && [regexp -nocase {^X\S+\s+\S+\s+vcp\s+\S+\s+(\S+)\s+sky130_fd_pr__pfet_01v8_lvt\s.*w=17\.8\s} $l -> b] && $b eq $s5} {
        regsub {w=17\.8} $l {w=8.9} l; incr n
    }
    lappend mod $l
}
set bad [file join $out filter_fault.spice]
set fh [open $bad w]; puts -nonewline $fh [join $mod \n]; close $fh
test::ok "fault planted: OTA1's v2 P-cell composite (M52, M51) at half width ($x1)" [expr {$n == 2}]
set f [dict get [ac $bad typ] $corners::typical]
lassign [row $f filter.f3db_nom f3db] okc vc
test::ok "fault caught: the cutoff row moves from PASS ($v MHz) to FAIL ($vc MHz, [spec::limit_text [dict get $rows filter.f3db_nom]])" \
    [expr {$ok eq "PASS" && $okc eq "FAIL"}]
test::done
