# Extraction (C + coupling, lib/signoff.tcl) of committed layouts into the run root:
#   tclsh tests/extract.tcl BLOCK|BLOCK/CELL ...  ->  <run>/<block>/pex/<cell>.spice
# (CELL defaults to BLOCK) as .subckt CELL with the schematic's ports in order (the xschem LVS
# netlist of <block>/<cell>.sch). The committed .mag is the layout: the layout tests check that
# it equals a fresh build.
source [file join [file dirname [file normalize [info script]]] .. lib signoff.tcl]

set bad 0
foreach arg $argv {
    lassign [split $arg /] blk cell
    if {$cell eq ""} { set cell $blk }
    set t0 [clock milliseconds]
    set d [file join $env::run $blk pex]
    set lvs [xschem::netlist [file join $env::root $blk $cell.sch] [file join $d lvs_netlist] 1]
    set p [signoff::pex [file join $env::root $blk $cell.mag] $lvs $cell [file join $d $cell.spice]]
    puts [format "%s: %s, %d devices, %d C (%.1f s)%s" $arg [dict get $p file] [dict get $p devices] [dict get $p caps] \
        [expr {([clock milliseconds] - $t0) / 1000.0}] [expr {[dict get $p ok] ? "" : " FAILED: [dict get $p why]"}]]
    if {![dict get $p ok]} { incr bad }
}
exit [expr {$bad > 0}]
