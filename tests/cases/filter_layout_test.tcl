# Filter layout (filter/layout.tcl, lib/assemble.tcl): builds the block (7 OTA instances +
# the capacitor array, routed) under run/test/filter_layout (not the committed
# filter/filter.mag, which must equal it), then signs it off: Magic drc(full) and the KLayout
# kit deck (feol beol offgrid) both 0 on the whole cell, netgen LVS (flat copy) against the
# xschem LVS netlist of filter/filter.sch plus the array's dummy units: unique match, PEX
# netlist as .subckt filter with the schematic's ports in order and coupling capacitors.
# Planted faults, each on a copy of the cell:
#   short  a met4 bridge between the n1 and n3 buses (neighbours in the channel): LVS must fail;
#   via    one via3 of the n3 route (an OTA track onto the n3 bus) erased: LVS must fail;
#   omit   the plan less one met3 run, built apart: it must differ from the committed cell.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root filter layout.tcl]

set t0 [clock milliseconds]
set out [test::dir filter_layout]

set b [flt::build [file join $out filter.mag] $out]
set plan [dict get $b plan]
set db [dict get $plan db]
test::ok "built: 7 ota instances and 1 caparray instance" \
    [expr {[llength [lsearch -all -index 0 [dict get $db uses] ota]] == 7 && [llength [lsearch -all -index 0 [dict get $db uses] caparray]] == 1}] [dict get $db uses]
set so [flt::signoff $b $out [file join $out pex filter.spice]]
test::block_checks $b $so [file join $root filter filter.mag] {tclsh filter/layout.tcl}
# the comparison above can fail: the same plan less its first met3 run, built elsewhere, must
# differ from the committed cell (a build that started from the committed filter.mag on Magic's
# search path, as lib/assemble.tcl did before it created an empty cell, kept the run's paint)
set k [lsearch -index 1 [dict get $db rects] metal3]
set db2 $db; dict set db2 rects [lreplace [dict get $db rects] $k $k]
file mkdir [file join $out omit]
asm::write $db2 [file join $out omit filter.mag] [file join $out omit] [flt::paths]
test::ok "planted: the build without one met3 run ([lindex [dict get $db rects] $k]) differs from the committed cell" \
    [expr {[test::stripts [file join $root filter filter.mag]] ne [test::stripts [file join $out omit filter.mag]]}]
set pex [dict get $so pex]
set fh [open [dict get $pex file]]; set ptxt [read $fh]; close $fh
# devices the extraction must hold: the schematic's, each MIM unit and multiplier counted
set ndev 0
foreach d [xschem::devices [xschem::netlist [file join $root filter filter.sch] [file join $out sch] 1] filter] { incr ndev [dict get $d m] }
test::ok "PEX: .subckt filter in out vref vcn vcp vdd vss, $ndev devices as in the schematic (7 x 124 transistors with dummies, MIM units), parasitic C" \
    [expr {[dict get $pex ok] && [regexp -line {^\.subckt filter in out vref vcn vcp vdd vss$} $ptxt] && [dict get $pex devices] == $ndev && [dict get $pex caps] > 0}] $pex
set cc 0
foreach {- a c} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s} $ptxt] { if {[lsort [list $a $c]] eq {n1 n3}} { incr cc } }
test::ok "PEX: coupling capacitors between the named nets n1 and n3 ($cc)" [expr {$cc > 0}]

# planted faults on copies (the copy is saved from the built cell with the edit applied)
proc fault {name edit} { test::magfault $::out filter $::out $name $edit [flt::paths] }
set ref [dict get $so ref]
lassign [dict get $plan bx n1] x1 w1
lassign [dict get $plan bx n3] x3 w3
lassign [dict get $plan span n1] a1 b1
lassign [dict get $plan span n3] a3 b3
set y [expr {(max($a1,$a3) + min($b1,$b3)) / 2.0}]
set between [lmap {n v} [dict get $plan bx] {expr {[lindex $v 0] > $x1 && [lindex $v 0] < $x3 ? $n : [continue]}}]
test::ok "fault short: n1 and n3 buses are neighbours sharing heights (nothing between: $between)" [expr {$x3 > $x1 && $b1 > $a3 && $b3 > $a1 && ![llength $between]}]
set mag [fault short "box [test::um $x1 [expr {$y - 0.5}] $x3 [expr {$y + 0.5}]]\npaint metal4"]
set lvs [flt::lvs $mag $ref [file dirname $mag]]
test::ok "fault short n1-n3 (met4 bridge): LVS fails" [expr {![dict get $lvs ok]}] [dict get $lvs why]

set vias [lmap r [dict get $db rects] {expr {[lindex $r 0] eq "n3" && [lindex $r 1] eq "via3" ? $r : [continue]}}]
lassign [lindex $vias 0] - - v0 v1 v2 v3
set mag [fault via "box [test::um $v0 $v1 $v2 $v3]\nerase via3"]
set lvs [flt::lvs $mag $ref [file dirname $mag]]
test::ok "fault via: one via3 of n3 ([llength $vias] on its route) erased: LVS fails" [expr {[llength $vias] > 0 && ![dict get $lvs ok]}] [dict get $lvs why]

puts "filter layout test [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
test::done
