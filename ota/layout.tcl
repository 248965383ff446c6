# OTA layout and sign-off, from the schematics (lib/layout.tcl draws, lib/signoff.tcl checks):
#   tclsh ota/layout.tcl STAGE ?-cells {ncell pcell ...}?
#   STAGE: layout (ota/<cell>.mag, GDS in run/ota/layout/) | drc (Magic drc(full) + KLayout
#   sky130A_mr.drc) | lvs (netgen) | pex (C + coupling -> run/ota/pex/<cell>.spice,
#   R + C -> <cell>_rc.spice) |
#   area (run/ota/layout/area.txt) | png (run/ota/layout/<cell>.png)
# Exit 1 when any cell fails the stage; the time of the stage is printed.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib signoff.tcl]

set cells {ncell pcell nota pota ota}
set stage [lindex $argv 0]
if {[set i [lsearch $argv -cells]] >= 0} { set cells [lindex $argv [expr {$i + 1}]] }
set L [file join $env::run ota layout]
file mkdir $L

proc sch {c}  { return [file join $::root ota $c.sch] }
proc mag {c}  { return [file join $::root ota $c.mag] }
proc gds {c}  { return [file join $::L $c.gds] }
# the schematic LVS netlist (regenerated when missing or older than any OTA schematic)
proc net {c} {
    set f [file join $::L net_$c $c.spice]
    set newest 0
    foreach s [glob [file join $::root ota *.sch]] { set newest [expr {max($newest, [file mtime $s])}] }
    if {![file exists $f] || [file mtime $f] < $newest} { set f [xschem::netlist [sch $c] [file join $::L net_$c] 1] }
    return $f
}
# GDS from the committed .mag (drc/lvs may run without a layout stage in this process)
proc needgds {c} {
    if {[file exists [gds $c]] && [file mtime [gds $c]] >= [file mtime [mag $c]]} return
    signoff::magic "cd [list [file join $::root ota]]\nload $c\ngds write [list [gds $c]]" [file join $::L gds_$c.log]
}

set t0 [clock milliseconds]
set fail 0
foreach c $cells {
    set t1 [clock milliseconds]
    if {[catch {
        switch -- $stage {
            layout {
                set r [signoff::build $c [sch $c] [mag $c] -gds [gds $c] -sites [file join $L $c.sites] -netdir [file join $L net_$c]]
                set msg "built [dict get $r result]"; set ok 1
            }
            drc {
                needgds $c
                set m [signoff::drc_magic [mag $c] [file join $L drc_$c.log]]
                set k [signoff::drc_klayout [gds $c] $c [file join $L $c.lyrdb]]
                set ok [expr {[dict get $m count] == 0 && [dict get $k count] == 0}]
                set msg "magic drc(full) [dict get $m count] errors [dict get $m why]; klayout sky130A_mr [dict get $k count] errors [dict get $k why]"
            }
            lvs {
                set r [signoff::lvs [mag $c] [net $c] $c [file join $L lvs_$c]]
                set ok [dict get $r ok]
                set msg "[expr {$ok ? "match (unique, pins, properties)" : "FAIL [dict get $r why]"}] ([dict get $r report])"
            }
            pex {
                set r [signoff::pex [mag $c] [net $c] $c [file join $env::run ota pex $c.spice]]
                set q [signoff::pex [mag $c] [net $c] $c [file join $env::run ota pex ${c}_rc.spice] rc]
                set ok [expr {[dict get $r ok] && [dict get $q ok]}]
                set msg "C: [file tail [dict get $r file]] [dict get $r devices] devices [dict get $r caps] C [dict get $r why];\
                    RC: [file tail [dict get $q file]] [dict get $q devices] devices [dict get $q res] R [dict get $q caps] C [dict get $q why]"
            }
            area {
                set b [signoff::bbox [mag $c]]
                lassign $b x0 y0 x1 y1
                set w [expr {$x1 - $x0}]; set h [expr {$y1 - $y0}]
                set msg [format "%-6s %8.2f x %7.2f um = %10.1f um2" $c $w $h [expr {$w * $h}]]
                set ok 1
                lappend ::areas $msg
            }
            png {
                needgds $c
                set msg [signoff::png [gds $c] [file join $L $c.png]]; set ok 1
            }
            default { puts stderr "usage: tclsh ota/layout.tcl layout|drc|lvs|pex|area|png ?-cells {..}?"; exit 2 }
        }
    } err]} { set ok 0; set msg "ERROR $err" }
    if {!$ok} { set fail 1 }
    puts [format "%-6s %-6s %-4s %s (%.1f s)" $stage $c [expr {$ok ? "ok" : "FAIL"}] $msg [expr {([clock milliseconds] - $t1) / 1000.0}]]
    flush stdout
}
if {$stage eq "area"} {
    set fh [open [file join $L area.txt] w]
    puts $fh "# OTA cell areas (bounding box of the flat layout)"
    foreach a $::areas { puts $fh $a }
    close $fh
}
puts [format "%s: %s (%.1f s)" $stage [expr {$fail ? "FAILED" : "ok"}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit $fail
