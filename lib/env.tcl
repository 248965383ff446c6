# Paths and the tool check shared by every script. Source it first.
# env::run is the run root every script writes under: $HL_RUN when set (make test sets
# run/test, so tests never write into the folders make fills), else run/.
namespace eval env {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable run  [expr {[info exists ::env(HL_RUN)] && $::env(HL_RUN) ne "" ?
        [file normalize $::env(HL_RUN)] : [file join $root run]}]
}

# The Tcl shell that child scripts run in: $TCLSH (the Makefile's) when set, else this one.
proc env::tclsh {} {
    global env
    if {[info exists env(TCLSH)] && $env(TCLSH) ne ""} { return $env(TCLSH) }
    return [info nameofexecutable]
}

proc env::pdk {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        puts stderr "hive-ladder: PDK_ROOT is not set (want the folder holding sky130A)"; exit 2
    }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $lib]} {
        puts stderr "hive-ladder: sky130A kit missing: $lib not found"; exit 2
    }
    return [file join $env(PDK_ROOT) sky130A]
}

proc env::modellib {} { return [file join [pdk] libs.tech combined sky130.lib.spice] }

# Stop at once, with one clear line, when a needed tool is not on PATH.
proc env::require {args} {
    foreach t $args {
        if {[auto_execok $t] eq ""} {
            puts stderr "hive-ladder: '$t' is not on PATH"; exit 2
        }
    }
}

# parallel ngspice jobs: nproc, or $HL_JOBS when set (a background full run beside other work)
proc env::ncores {} {
    global env
    if {[info exists env(HL_JOBS)] && [string is integer -strict $env(HL_JOBS)] && $env(HL_JOBS) > 0} {
        return $env(HL_JOBS)
    }
    if {[catch {exec nproc} n]} { set n 2 }
    return $n
}

proc env::now {} { return [clock milliseconds] }
