# OTA layout and sign-off, from the schematics (lib/layout.tcl draws, lib/signoff.tcl checks,
# lib/block.tcl drives):
#   tclsh ota/layout.tcl layout|drc|lvs|pex|area|png ?-cells "ncell pcell .."?
# layout: ota/<cell>.mag (GDS in run/ota/layout/); drc: Magic drc(full) + KLayout sky130A_mr.drc;
# lvs: netgen; pex: C + coupling -> run/ota/pex/<cell>.spice, R + C -> <cell>_rc.spice;
# area: run/ota/layout/area.txt; png: run/ota/layout/<cell>.png. Exit 1 when any cell fails.
# Matched groups and their dummies (placed side by side, dummies at the ends): ota/match.tcl,
# applied by signoff::build.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib block.tcl]
exit [block::main ota {ncell pcell nota pota ota} $argv]
