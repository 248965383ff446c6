# The core's layout: one cell core/core.mag holding the filter block (an instance of
# filter/filter.mag: seven OTAs and the MIM array) and the tuning cells (instances of
# tuning/ptune.mag, ntune.mag, nbias.mag, clkgen.mag: both loops with their replica OTAs,
# integrating amplifiers, switches and MIM capacitors, the bias diode, the clock generator),
# wired per core/core.sch (lib/assemble.tcl), and its sign-off (lib/signoff.tcl).
#   tclsh core/layout.tcl ?-mag F? ?-dir D? ?-signoff 0|1? ?-pex F?
#     -mag      the .mag written (default core/core.mag)
#     -dir      generated output: GDS, reports, area.txt, core.png (default run/core/layout)
#     -signoff  1 (default): Magic drc(full), KLayout sky130A_mr.drc (feol beol offgrid), netgen
#               LVS (flat copy) against the xschem LVS netlist of core/core.sch, PEX (C +
#               coupling) to -pex (default run/core/pex/core.spice); exit 1 if any fails
#
# Floor plan: left, the tuning cells in one column, bottom to top ptune ntune nbias clkgen, 8 um
# apart (deep n-well spacing with margin), right-aligned on a channel of vertical met4 buses (one
# per tuning net; the clock phases leftmost, farthest from the filter, the supplies and control
# voltages rightmost); right of that channel the filter block (its OTA column, its own channel,
# its MIM array). Each tuning pin's met3 track runs right at its own height to its bus (via3s
# there). The five nets the tuning cells share with the filter (vdd vss vcn vcp vref) cross the
# OTA column on met3 straps above the filter's top edge, one height each, to the filter's own
# buses (which continue up to them); the filter's in and out buses continue up to the core's
# top edge. Pins (core.sch port order) on met4 at the top end of their bus; ph1 ph1b ph2 ph2b
# carry plain labels.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root filter layout.tcl]

namespace eval core {
    variable root $::root
    variable gapy 8.0
    # bottom to top; the cell's folder
    variable column {ptune tuning ntune tuning nbias tuning clkgen tuning}
    # the tuning channel, left to right
    variable buses {clk 0.4 ph1 0.4 ph1b 0.4 ph2 0.4 ph2b 0.4 ibias 0.4 vbn 0.4 vbp 0.4
        vcn 1.0 vcp 1.0 vref 1.0 vss 4.0 vdd 4.0}
    # tuning nets strapped to the filter's buses above the filter; the filter's own pins
    variable shared {vdd vss vcn vcp vref}
    variable fpins {in out}
}

proc core::paths {} {
    variable root
    return [list [file join $root ota] [file join $root filter] [file join $root tuning] [file join $root core]]
}

# The plan: route database and geometry facts.
proc core::plan {spice fspice} {
    variable root; variable gapy; variable column; variable buses; variable shared; variable fpins
    set ports [dict get [xschem::subckts $spice] core ports]
    set insts [asm::leaves $spice core [concat filter [dict keys $column]]]
    set fp [flt::plan $fspice]
    set fbx [dict get $fp bx]; set fspan [dict get $fp span]; set H [dict get $fp H]
    set db [asm::new]
    # tuning column, right edge at x = 0, from the filter's bottom up
    set y 0.0
    set taps {}
    foreach {cell dir} $column {
        set i [lsearch -inline -index 1 $insts $cell]
        if {$i eq ""} { error "core layout: no $cell instance in core.sch" }
        lassign $i inst - map
        set cd [asm::readmag [file join $root $dir $cell.mag]]
        lassign [dict get $cd bbox] x0 y0 x1 y1
        set x [asm::g [expr {-$x1}]]; set yy [asm::g [expr {$y - $y0}]]
        asm::use db $cell [string tolower $inst] $x $yy
        dict for {p n} $map {
            lassign [asm::hwire $cd $p] ly a b c d
            if {![asm::hclear $cd $ly $b $d [expr {$c + 0.31}] $x1]} { error "core layout: $inst $p: the way right of its $ly track is not free" }
            lappend taps [list $n [expr {$x + $c}] [expr {$yy + $b}] [expr {$yy + $d}]]
        }
        set y [expr {$yy + $y1 + $gapy}]
    }
    set coltop [expr {$y - $gapy}]
    # tuning channel, then the filter 3 um right of it (its OTA column starts at its x = 0)
    set ch [asm::channel $buses 3.0]
    set bx [dict get $ch bx]
    set fx [asm::g [expr {[dict get $ch right] + 3.0}]]
    asm::use db filter xfilt $fx 0
    set span [dict create]
    foreach t $taps {
        lassign $t n xe y0 y1
        if {![dict exists $bx $n]} { error "core layout: no bus for net $n" }
        lassign [dict get $bx $n] cx w
        set yc [asm::tap3 db $n $xe $y0 $y1 $cx $w]
        dict lappend span $n [expr {$yc - 1.0}]
    }
    # straps above the filter: met3 from the tuning bus to the filter's bus (continued up)
    set ys [expr {$H + 4.0}]
    foreach n $shared {
        lassign [dict get $bx $n] cx w
        lassign [dict get $fbx $n] fcx fw
        set fcx [expr {$fx + $fcx}]
        set hw [expr {max($w, $fw) / 2.0}]
        set yc [expr {$ys + $hw}]
        asm::rect db $n metal3 [expr {$cx - $w / 2.0}] [expr {$yc - $hw}] [expr {$fcx + $fw / 2.0}] [expr {$yc + $hw}]
        foreach c [list $cx $fcx] ww [list $w $fw] {
            set nv [expr {max(1, int(($ww - 0.4) / 0.8) + 1)}]
            set nh [expr {max(1, int((2 * $hw - 0.4) / 0.8) + 1)}]
            for {set v 0} {$v < $nv} {incr v} {
                for {set h 0} {$h < $nh} {incr h} {
                    asm::via db $n via3 [asm::g [expr {$c + ($v - ($nv - 1) / 2.0) * 0.8}]] [asm::g [expr {$yc + ($h - ($nh - 1) / 2.0) * 0.8}]]
                }
            }
        }
        set ftop [lindex [dict get $fspan $n] 1]
        asm::rect db $n metal4 [expr {$fcx - $fw / 2.0}] [expr {$ftop - 1.0}] [expr {$fcx + $fw / 2.0}] [expr {$yc + $hw}]
        dict lappend span $n [expr {$yc - $hw}]
        set ys [expr {$yc + $hw + 2.0}]
    }
    set top [asm::g [expr {max($ys, $coltop) + 2.0}]]
    # the filter's in and out buses continue to the top edge
    foreach n $fpins {
        lassign [dict get $fbx $n] fcx fw
        set fcx [expr {$fx + $fcx}]
        dict set bx $n [list $fcx $fw]
        dict set span $n [list [expr {[lindex [dict get $fspan $n] 1] - 1.0}]]
    }
    dict for {n ys} $span {
        lassign [dict get $bx $n] cx w
        set ya [tcl::mathfunc::min {*}$ys]
        dict set span $n [list $ya $top]
        asm::rect db $n metal4 [expr {$cx - $w / 2.0}] $ya [expr {$cx + $w / 2.0}] $top
    }
    # pins at the top end of their bus, in the schematic's port order; the phases by name
    foreach p $ports {
        if {![dict exists $span $p]} { error "core layout: port $p has no bus" }
        lassign [dict get $bx $p] cx w
        asm::label db $p metal4 [expr {$cx - 0.2}] [expr {$top - 0.8}] [expr {$cx + 0.2}] [expr {$top - 0.4}] \
            [expr {$p eq "vdd" ? "power" : $p eq "vss" ? "ground" : "signal"}]
    }
    foreach n {ph1 ph1b ph2 ph2b} {
        lassign [dict get $bx $n] cx w
        asm::label db $n metal4 [expr {$cx - 0.2}] [expr {$top - 0.8}] [expr {$cx + 0.2}] [expr {$top - 0.4}] ""
    }
    return [dict create db $db bx $bx span $span top $top fx $fx filter $fp]
}

# Build MAG (+ GDS in DIR); returns dict mag gds spice plan
proc core::build {mag dir} {
    variable root
    file mkdir $dir [file dirname $mag]
    set mag [file normalize $mag]; set dir [file normalize $dir]
    set spice [xschem::netlist [file join $root core core.sch] [file join $dir lvs_netlist] 1]
    set fspice [xschem::netlist [file join $root filter filter.sch] [file join $dir lvs_netlist_filter] 1]
    set p [plan $spice $fspice]
    set gds [asm::write [dict get $p db] $mag $dir [paths]]
    return [dict create mag $mag gds $gds spice $spice plan $p]
}

proc core::lvs {mag ref dir} { return [asm::lvs $mag $ref core $dir [paths]] }
proc core::signoff {b dir pexfile} { return [asm::signoff $b core $dir $pexfile [paths]] }

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [asm::main core core core::build [core::paths] $argv "thesis: filter + tuning 1.16 x 0.93 mm2 = 1.0788 mm2"]
}
