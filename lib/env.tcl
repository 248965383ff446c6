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

# A figure's text is a number only when it is finite: Tcl's `string is double` also takes
# nan, inf and -INF (ngspice prints -INF for 10*log10(0) and -NAN for 0/0), and 1e999 reads as Inf.
proc env::finite {v} {
    expr {[string is double -strict $v] && ![catch {expr {double($v)}} d] && abs($d) < Inf}
}

# A script's options: DEFAULTS (-name value ...) overridden by ARGV, as a list for `array set`.
# REQUIRED: names that must be given; OPTIONAL: names taken without a default (absent unless
# given). Refuses, with exit 2 and a usage line, an option that is none of these, an odd count
# (a name without its value) and a missing required option: a misspelled option never falls
# back to its default silently.
proc env::opts {defaults argv {required {}} {optional {}}} {
    set err [optcheck $defaults $argv $required $optional]
    if {$err ne ""} {
        set script [expr {[info exists ::argv0] ? [string map [list $env::root/ ""] [file normalize $::argv0]] : "tclsh"}]
        puts stderr "$script: $err"
        puts stderr "usage: tclsh $script [usage $defaults $required $optional]"
        exit 2
    }
    return [dict merge $defaults $argv]
}

# The same checks for a proc's options: "" when ARGS are good, else the reason.
proc env::optcheck {defaults argv {required {}} {optional {}}} {
    if {[llength $argv] % 2} { return "odd option count (an option without its value): $argv" }
    set known [concat [dict keys $defaults] $required $optional]
    foreach {k v} $argv { if {$k ni $known} { return "unknown option $k" } }
    foreach k $required { if {![dict exists $argv $k]} { return "missing option $k" } }
    return ""
}

proc env::usage {defaults required optional} {
    set u {}
    foreach k $required { lappend u "$k [string toupper [string range $k 1 end]]" }
    dict for {k v} $defaults { lappend u "?$k [expr {$v eq "" ? {""} : [list $v]}]?" }
    foreach k $optional { lappend u "?$k [string toupper [string range $k 1 end]]?" }
    return [join $u]
}
