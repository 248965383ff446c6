# Stops at once, with one clear line, when the kit or a tool is missing.
source [file join [file dirname [info script]] env.tcl]
env::pdk
env::require ngspice magic netgen xschem klayout timeout
