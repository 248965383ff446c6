# Post-layout filter: filter/filter.mag (seven OTA instances + the MIM array) extracted with
# C + coupling (lib/signoff.tcl) into .subckt filter with the schematic's ports; the extracted
# OTA through the OTA bench at typical and the two CI extremes gives the tuned Vcn/Vcp, and the
# extracted filter runs unchanged through the AC bench (view pextest) there; the rows of
# filter/spec.tcl read from the AC bench are printed per point. The cutoff row (f3db_nom)
# must pass at typical, and fail on the planted fault of the issue: the composite transistors
# (M52 + M51) of OTA1's v2 P-gm cell at half width in a copy of the extracted netlist; the
# faulted filter's cutoff or passband-gain row must fail.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need_filter_hand
source [file join $root lib signoff.tcl]
source [file join $root lib spec.tcl]
source [file join $root lib ngspice.tcl]

set out [file join $root run test filter_pex]
file delete -force $out [file join $root run ota pextest] [file join $root run filter pextest]
file mkdir $out
set t0 [clock milliseconds]
proc pex {cell blk} {
    set lvs [xschem::netlist [file join $::root $blk $cell.sch] [file join $::out lvs_$cell] 1]
    set p [signoff::pex [file join $::root $blk $cell.mag] $lvs $cell [file join $::out $cell.spice]]
    test::ok "extraction of $blk/$cell.mag: ports in schematic order ([dict get $p devices] devices, [dict get $p caps] C)" \
        [dict get $p ok] [dict get $p why]
    return [dict get $p file]
}
set ota [pex ota ota]
set flt [pex filter filter]
puts "   extraction [expr {([clock milliseconds] - $t0)/1000.0}] s"

lassign [test::run [file join $root ota bench.tcl] -set ci -view pextest -netlist $ota] code log
test::ok "OTA bench on the extracted OTA (tuned Vcn/Vcp)" [expr {$code == 0}] [string range $log end-400 end]

# the OTA pin capacitances filter/hand.tcl absorbs into the node capacitors (its -cin/-cout
# defaults) must stay those of the extracted OTA (within 10 % at every CI point): a layout
# change that moves them leaves the filter's capacitors stale
set fh [open [file join $root filter hand.tcl]]; set htxt [read $fh]; close $fh
regexp {\-cin (\S+) -cout ([0-9.e+-]+)} $htxt -> hcin hcout
set ores [ngspice::load [file join $root run ota pextest ota.res]]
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
proc ac {net {set typ}} {
    lassign [test::run [file join $::root filter bench.tcl] -set $set -view pextest -netlist $net] code log
    set r [ngspice::load [file join $::root run filter pextest ac.res]]
    file delete [file join $::root run filter pextest ac.res]
    return $r
}
proc row {r name fig} {
    set row [dict get $::rows $name]
    if {![dict exists $r $fig]} { return [list MISSING -] }
    set v [expr {[dict get $r $fig] * [dict get $row -scale]}]
    return [list [expr {[spec::margin $row $v] >= 0 ? "PASS" : "FAIL"}] [format %.4g $v]]
}
set all [ac $flt ci]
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
test::ok "extracted filter: cutoff row passes at typical ($v MHz, [spec::limit_text [dict get $rows filter.f3db_nom]])" [expr {$ok eq "PASS"}]
lassign [row $good filter.gain_pb gain_pb] okg vg
puts "   extracted filter at typical: gain_pb $vg dB ($okg), ripple [dict get $good ripple] dB, stop [dict get $good stop] dB"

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
set f [dict get [ac $bad] $corners::typical]
lassign [row $f filter.f3db_nom f3db] okc vc
lassign [row $f filter.gain_pb gain_pb] okg vg
test::ok "fault caught: cutoff $vc MHz ($okc) or passband gain $vg dB ($okg) fails" [expr {$okc eq "FAIL" || $okg eq "FAIL"}]
file delete -force [file join $root run ota pextest] [file join $root run filter pextest]
puts "   filter_pex_test [expr {([clock milliseconds] - $t0)/1000.0}] s"
test::done
