# Layout and sign-off of the tuning loops' own cells, from their schematics (lib/block.tcl):
#   tclsh tuning/layout.tcl layout|drc|lvs|pex|area|png ?-cells "tgate clkgen .."?
# tgate, clkgen, opamp, nbias (own devices); ntune, ptune flat (their OTA, switches, op-amp and MIM
# capacitors drawn flat by the same generator). GDS and reports in run/tuning/layout/,
# extraction in run/tuning/pex/.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib block.tcl]
exit [block::main tuning {tgate clkgen opamp nbias ntune ptune} $argv -rc {}]
