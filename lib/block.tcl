# Layout and sign-off driver of one block's cells (tclsh), shared by the block scripts:
#   source lib/block.tcl; exit [block::main BLOCK CELLS $argv ?-rc CELLS?]
#   argv: STAGE ?-cells {c ..}?; STAGE layout (BLOCK/<cell>.mag from BLOCK/<cell>.sch, GDS in
#   run/BLOCK/layout/) | drc (Magic drc(full) + KLayout sky130A_mr.drc, feol beol offgrid) |
#   lvs (netgen: unique match, pins, properties) | pex (C + coupling -> run/BLOCK/pex/<cell>.spice;
#   R + C -> <cell>_rc.spice for the cells given with -rc) | area (run/BLOCK/layout/area.txt) |
#   png (run/BLOCK/layout/<cell>.png)
# Returns 1 when any cell fails the stage (2 on a usage error); prints each cell's time.
source [file join [file dirname [file normalize [info script]]] signoff.tcl]

namespace eval block {}

proc block::main {blk cells argv args} {
    set opt [dict merge {-rc all} $args]
    set src [file join $env::root $blk]
    set L [file join $env::run $blk layout]
    file mkdir $L
    set stage [lindex $argv 0]
    # refused before any work: an unknown stage, an unknown option, an option without its value
    if {$stage ni {layout drc lvs pex area png}} {
        puts stderr "usage: tclsh $blk/layout.tcl layout|drc|lvs|pex|area|png ?-cells {..}?"; return 2
    }
    set cells [dict get [env::opts [list -cells $cells] [lrange $argv 1 end]] -cells]
    set rccells [dict get $opt -rc]
    if {$rccells eq "all"} { set rccells $cells }
    set areas {}
    set t0 [clock milliseconds]
    set fail 0
    foreach c $cells {
        set t1 [clock milliseconds]
        set sch [file join $src $c.sch]; set mag [file join $src $c.mag]; set gds [file join $L $c.gds]
        if {[catch {
            switch -- $stage {
                layout {
                    set r [signoff::build $c $sch $mag -gds $gds -sites [file join $L $c.sites] -netdir [file join $L net_$c]]
                    set msg "built [dict get $r result]"; set ok 1
                }
                drc {
                    Needgds $src $L $c
                    set m [signoff::drc_magic $mag [file join $L drc_$c.log]]
                    set k [signoff::drc_klayout $gds $c [file join $L $c.lyrdb]]
                    set ok [expr {[dict get $m count] == 0 && [dict get $k count] == 0}]
                    set msg "magic drc(full) [dict get $m count] errors [dict get $m why]; klayout sky130A_mr [dict get $k count] errors [dict get $k why]"
                }
                lvs {
                    set r [signoff::lvs $mag [Net $src $L $c] $c [file join $L lvs_$c]]
                    set ok [dict get $r ok]
                    set msg "[expr {$ok ? "match (unique, pins, properties)" : "FAIL [dict get $r why]"}] ([dict get $r report])"
                }
                pex {
                    set r [signoff::pex $mag [Net $src $L $c] $c [file join $env::run $blk pex $c.spice]]
                    set ok [dict get $r ok]
                    set msg "C: [file tail [dict get $r file]] [dict get $r devices] devices [dict get $r caps] C [dict get $r why]"
                    if {$c in $rccells} {
                        set q [signoff::pex $mag [Net $src $L $c] $c [file join $env::run $blk pex ${c}_rc.spice] rc]
                        set ok [expr {$ok && [dict get $q ok]}]
                        append msg "; RC: [file tail [dict get $q file]] [dict get $q devices] devices [dict get $q res] R [dict get $q caps] C [dict get $q why]"
                    }
                }
                area {
                    lassign [signoff::bbox $mag] x0 y0 x1 y1
                    set w [expr {$x1 - $x0}]; set h [expr {$y1 - $y0}]
                    set msg [format "%-6s %8.2f x %7.2f um = %10.1f um2" $c $w $h [expr {$w * $h}]]
                    set ok 1
                    lappend areas $msg
                }
                png {
                    Needgds $src $L $c
                    set msg [signoff::png $gds [file join $L $c.png]]; set ok 1
                }
                default { puts stderr "usage: tclsh $blk/layout.tcl layout|drc|lvs|pex|area|png ?-cells {..}?"; return 2 }
            }
        } err]} { set ok 0; set msg "ERROR $err" }
        if {!$ok} { set fail 1 }
        puts [format "%-6s %-6s %-4s %s (%.1f s)" $stage $c [expr {$ok ? "ok" : "FAIL"}] $msg [expr {([clock milliseconds] - $t1) / 1000.0}]]
        flush stdout
    }
    if {$stage eq "area"} {
        set fh [open [file join $L area.txt] w]
        puts $fh "# $blk cell areas (bounding box of the flat layout)"
        foreach a $areas { puts $fh $a }
        close $fh
    }
    puts [format "%s: %s (%.1f s)" $stage [expr {$fail ? "FAILED" : "ok"}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $fail
}

# the schematic LVS netlist (regenerated when missing or older than any schematic of the block)
proc block::Net {src L c} {
    set f [file join $L net_$c $c.spice]
    set newest 0
    foreach s [glob [file join $src *.sch]] { set newest [expr {max($newest, [file mtime $s])}] }
    if {![file exists $f] || [file mtime $f] < $newest} { set f [xschem::netlist [file join $src $c.sch] [file join $L net_$c] 1] }
    return $f
}
# GDS from the committed .mag (drc/png may run without a layout stage in this process)
proc block::Needgds {src L c} {
    set gds [file join $L $c.gds]
    if {[file exists $gds] && [file mtime $gds] >= [file mtime [file join $src $c.mag]]} return
    signoff::magic "cd [list $src]\nload $c\ngds write [list $gds]" [file join $L gds_$c.log]
}
