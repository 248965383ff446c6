# Core layout (core/layout.tcl, lib/assemble.tcl): builds the one-cell core (the filter block
# and the tuning cells ptune ntune nbias clkgen, routed) under run/test/core_layout (not the
# committed core/core.mag, which must equal it), then signs it off: Magic drc(full) and the
# KLayout kit deck (feol beol offgrid) both 0 on the whole cell, netgen LVS (flat copy)
# against the xschem LVS netlist of core/core.sch: unique match, PEX netlist as .subckt core
# with the schematic's ports in order and parasitic capacitors.
# Planted faults, each on a copy of the cell:
#   spacing  a met4 sliver 0.15 um beside the vcn bus: both DRC decks must report it;
#   short    a met4 bridge between the vcn and vcp buses (neighbours in the tuning channel):
#            LVS must fail;
#   via      the via3 that joins the vcp strap to the filter's vcp bus erased (the filter's
#            OTAs lose the loop's vcp): LVS must fail.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root core layout.tcl]

set t0 [clock milliseconds]
set out [test::dir core_layout]

set b [core::build [file join $out core.mag] $out]
set plan [dict get $b plan]
set db [dict get $plan db]
set cells [lsort [lmap u [dict get $db uses] {lindex $u 0}]]
test::ok "built: instances $cells" [expr {$cells eq {clkgen filter nbias ntune ptune}}]
set so [core::signoff $b $out [file join $out pex core.spice]]
test::block_checks $b $so [file join $root core core.mag] {tclsh core/layout.tcl}
set pex [dict get $so pex]
set fh [open [dict get $pex file]]; set ptxt [read $fh]; close $fh
test::ok "PEX: .subckt core in out clk vref vbn vbp ibias vcn vcp vdd vss, devices, parasitic C" \
    [expr {[dict get $pex ok] && [regexp -line {^\.subckt core in out clk vref vbn vbp ibias vcn vcp vdd vss$} $ptxt] \
        && [dict get $pex devices] > 1305 && [dict get $pex caps] > 0}] $pex

proc fault {name edit} { test::magfault $::out core $::out $name $edit [core::paths] }
set ref [dict get $so ref]
lassign [dict get $plan bx vcn] xn wn
lassign [dict get $plan bx vcp] xp wp
lassign [dict get $plan span vcn] an bn
lassign [dict get $plan span vcp] ap bp
set y [expr {(max($an,$ap) + min($bn,$bp)) / 2.0}]

set mag [fault spacing "box [test::um [expr {$xn - $wn / 2.0 - 0.45}] [expr {$y - 1.0}] [expr {$xn - $wn / 2.0 - 0.15}] [expr {$y + 1.0}]]\npaint metal4"]
set d [file dirname $mag]
set m [signoff::drc_magic $mag [file join $d drc.log]]
test::ok "fault spacing (met4 0.15 um from the vcn bus): Magic drc(full) reports it" [expr {[dict get $m count] > 0}] $m
set k [signoff::drc_klayout [file join $d core.gds] core [file join $d core.lyrdb]]
test::ok "fault spacing: KLayout sky130A_mr reports it" [expr {[dict get $k count] > 0}] $k

set between [lmap {n v} [dict get $plan bx] {expr {[lindex $v 0] > $xn && [lindex $v 0] < $xp ? $n : [continue]}}]
test::ok "fault short: vcn and vcp buses are neighbours sharing heights (nothing between: $between)" \
    [expr {$xp > $xn && $bn > $ap && $bp > $an && ![llength $between]}]
set mag [fault short "box [test::um $xn [expr {$y - 0.5}] $xp [expr {$y + 0.5}]]\npaint metal4"]
set lvs [core::lvs $mag $ref [file dirname $mag]]
test::ok "fault short vcn-vcp (met4 bridge): LVS fails" [expr {![dict get $lvs ok]}] [dict get $lvs why]

set fxp [expr {[dict get $plan fx] + [lindex [dict get $plan filter bx vcp] 0]}]
set vias [lmap r [dict get $db rects] {expr {[lindex $r 0] eq "vcp" && [lindex $r 1] eq "via3" \
    && abs(([lindex $r 2] + [lindex $r 4]) / 2.0 - $fxp) < 0.01 ? $r : [continue]}}]
lassign [lindex $vias 0] - - v0 v1 v2 v3
set mag [fault via "box [test::um $v0 $v1 $v2 $v3]\nerase via3"]
set lvs [core::lvs $mag $ref [file dirname $mag]]
test::ok "fault via: the vcp strap's via3 onto the filter's bus ([llength $vias] there) erased: LVS fails" \
    [expr {[llength $vias] == 1 && ![dict get $lvs ok]}] [dict get $lvs why]

puts "core layout test [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
test::done
