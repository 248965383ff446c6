# Filter-level wiring parasitics of the extracted filter block (the tool of
# filter/parasitic_study.md).
#
#   tclsh filter/parasitics.tcl ?-netlist run/filter/pex/filter.spice? ?-out run/filter/parasitics.txt?
#
# Reads the C elements of the extracted filter (Magic, C + coupling: make filter-layout) and sums
# them per filter node: every net that is not a filter signal node (vdd, vss, vref, vcn, vcp and
# the OTAs' internal nets) counts as AC ground, so "ground" is a node's wiring capacitance to
# everything else, and "couple a b" the wiring capacitance between two signal nodes. The MIM
# units and the transistors are devices, not C elements: their own capacitance (the MIM area
# capacitance, the OTA gate and junction capacitances of the device models) is not in these
# sums.
# Approximation: the OTA internal nets move with the signal; counting them as ground is exact
# only for the nets that stay at AC ground (supplies, vref, vcn, vcp).
source [file join [file dirname [file normalize [info script]]] .. lib env.tcl]

namespace eval fpar {
    # the filter's signal nodes (filter/filter.sch): the ladder nodes and the input
    variable nodes {n1 n3 nL2 nL4 out in}
}

# dict: ground <node> F, couple "<a> <b>" F (a before b in the nodes order)
proc fpar::sums {netlist} {
    variable nodes
    set fh [open $netlist]; set txt [read $fh]; close $fh
    set d [dict create]
    foreach n $nodes { dict set d ground $n 0.0 }
    foreach l [split $txt \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        set v [string map {f e-15 a e-18 p e-12 n e-9} [string tolower $v]]
        if {[catch {expr {double($v)}} x]} continue
        set ia [lsearch -exact $nodes $a]; set ib [lsearch -exact $nodes $b]
        if {$ia < 0 && $ib < 0} continue
        if {$ia >= 0 && $ib >= 0} {
            if {$ia == $ib} continue
            set k [expr {$ia < $ib ? "$a $b" : "$b $a"}]
            dict set d couple $k [expr {([dict exists $d couple $k] ? [dict get $d couple $k] : 0.0) + $x}]
        } else {
            set n [expr {$ia >= 0 ? $a : $b}]
            dict set d ground $n [expr {[dict get $d ground $n] + $x}]
        }
    }
    return $d
}

# the committed file's text
proc fpar::text {d src} {
    set s "# Filter-level wiring parasitics (fF) of the extracted filter, written by filter/parasitics.tcl\n"
    append s "# from $src (C + coupling) on [clock format [clock seconds] -format %Y-%m-%d].\n"
    append s "# ground <node> fF: to AC ground (supplies, vref, vcn, vcp, OTA internal nets)\n"
    append s "# couple <a> <b> fF: between two filter signal nodes\n"
    dict for {n c} [dict get $d ground] { append s [format "ground %-4s %7.1f\n" $n [expr {$c * 1e15}]] }
    if {[dict exists $d couple]} {
        foreach k [lsort [dict keys [dict get $d couple]]] {
            append s [format "couple %-9s %7.1f\n" $k [expr {[dict get $d couple $k] * 1e15}]]
        }
    }
    return $s
}

proc fpar::main {argv} {
    array set o [env::opts [list -netlist [file join $env::run filter pex filter.spice] -out [file join $env::run filter parasitics.txt]] $argv]
    if {![file exists $o(-netlist)]} { puts stderr "filter/parasitics.tcl: $o(-netlist) missing (make filter-layout)"; exit 2 }
    set src [string map [list $env::root/ ""] [file normalize $o(-netlist)]]
    set s [text [sums $o(-netlist)] $src]
    set fh [open $o(-out) w]; puts -nonewline $fh $s; close $fh
    puts -nonewline $s
    puts "wrote $o(-out)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} { fpar::main $argv }
