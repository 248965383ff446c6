# The filter's layout: one cell filter/filter.mag holding the seven OTAs (instances of
# ota/ota.mag) and the capacitor array (an instance of filter/caparray.mag), wired per
# filter/filter.sch (lib/assemble.tcl), and its sign-off (lib/signoff.tcl).
#   tclsh filter/layout.tcl ?-mag F? ?-dir D? ?-signoff 0|1? ?-pex F?
#     -mag      the .mag written (default filter/filter.mag)
#     -dir      generated output: GDS, reports, area.txt, filter.png (default run/filter/layout)
#     -signoff  1 (default): Magic drc(full), KLayout sky130A_mr.drc (feol beol offgrid), netgen
#               LVS against the xschem LVS netlist of filter/filter.sch, PEX (C + coupling) to
#               -pex (default run/filter/pex/filter.spice); exit 1 if any fails
#
# Floor plan: the OTAs in one column, xOTA1 at the bottom to xOTA7 at the top (the ladder's
# order, so each internal node's OTAs are neighbours), 8 um apart (deep n-well to n-well
# spacing with margin). Right of the column a channel of vertical met4 buses, one per net:
# vdd vss (4 um straps), vcn vcp vref (1 um), then the signal nets (0.4 um, 3 um pitch, in
# the order in nL2 n1 n3 out nL4: the neighbours n1-n3 and n3-out already carry C2 and C4,
# and in, a short bus at xOTA1, shares no height with nL2). Each OTA port's met3 track (the OTA's own horizontal
# track of that net) is extended right on met3 at its own height to its bus, with via3s there
# (a row of them on the 4 um straps); every track height of an OTA belongs to one net, so the
# extensions never meet another net on met3. Right of the channel the capacitor array, centred
# on the column; its met5 pin buses (n1 out nL2 above the units, n3 nL4 below, vss strip) are
# extended left on met5 inside their own shielded corridors to a via4 on their bus. Buses span
# only from their lowest to their highest tap. Pins (in out vref vcn vcp vdd vss) are labelled
# on met4 at the top end of their bus (vdd vss vcn vcp vref run up to the block's top edge);
# the internal nets carry plain labels (n1 n3 nL2 nL4) so the extracted netlist names them.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib signoff.tcl]
source [file join $root lib assemble.tcl]

namespace eval flt {
    variable root $::root
    variable gapy 8.0
    # channel: bus order and width
    variable buses {vdd 4.0 vss 4.0 vcn 1.0 vcp 1.0 vref 1.0 in 0.4 nl2 0.4 n1 0.4 n3 0.4 out 0.4 nl4 0.4}
    # internal nets named in the layout (schematic spelling): their bus carries a plain label
    variable names {n1 n1 n3 n3 nl2 nL2 nl4 nL4}
    variable ports {in out vref vcn vcp vdd vss}
}

# Instances of the schematic: list of {inst cell {pin net ..}} (ota instances); the top ports.
proc flt::netlist {spice} {
    return [dict create ports [dict get [xschem::subckts $spice] filter ports] \
        insts [asm::leaves $spice filter {ota}]]
}

# The plan: route database and geometry facts.
proc flt::plan {spice} {
    variable root; variable gapy; variable buses
    set nl [netlist $spice]
    set ota [asm::readmag [file join $root ota ota.mag]]
    set cap [asm::readmag [file join $root filter caparray.mag]]
    lassign [dict get $ota bbox] ox0 oy0 ox1 oy1
    lassign [dict get $cap bbox] cx0 cy0 cx1 cy1
    set pitch [asm::g [expr {$oy1 - $oy0 + $gapy}]]
    set db [asm::new]
    # OTA column
    set k 0
    set taps {}
    # names in instance order as in the schematic, bottom to top
    set otas [lsort -dictionary -index 0 [lmap i [dict get $nl insts] {expr {[lindex $i 1] eq "ota" ? $i : [continue]}}]]
    foreach i $otas {
        lassign $i inst cell map
        set x [expr {-$ox0}]; set y [asm::g [expr {$k * $pitch - $oy0}]]
        asm::use db ota [string tolower $inst] $x $y
        dict for {p n} $map {
            lassign [asm::hwire $ota $p] ly a b c d
            if {![asm::hclear $ota $ly $b $d [expr {$c + 0.31}] $ox1]} { error "filter layout: $inst $p: the way right of its $ly track is not free" }
            lappend taps [list $n ota $ly [expr {$x + $c}] [expr {$y + $b}] [expr {$y + $d}]]
        }
        incr k
    }
    set H [expr {$k * $pitch - $gapy}]
    # channel
    set ch [asm::channel $buses [expr {$ox1 - $ox0 + 3.0}]]
    set bx [dict get $ch bx]
    set chanR [dict get $ch right]
    # capacitor array right of the channel, centred on the column
    set capx [asm::g [expr {$chanR + 4.0 - $cx0}]]
    set capy [asm::g [expr {($H - ($cy1 - $cy0)) / 2.0 - $cy0}]]
    asm::use db caparray caparray $capx $capy
    foreach p {n1 out nL2 n3 nL4 vss} {
        lassign [asm::hwire $cap $p] ly a b c d
        if {![asm::hclear $cap $ly $b $d $cx0 [expr {$a - 1.61}]]} { error "filter layout: caparray $p: the way left of its $ly bus is not free" }
        lappend taps [list [string tolower $p] cap $ly [expr {$capx + $a}] [expr {$capy + $b}] [expr {$capy + $d}]]
    }
    # runs and vias
    set span [dict create]
    foreach t $taps {
        lassign $t n from ly xe y0 y1
        if {![dict exists $bx $n]} { error "filter layout: no bus for net $n" }
        lassign [dict get $bx $n] cx w
        if {$from eq "ota"} {
            set yc [asm::tap3 db $n $xe $y0 $y1 $cx $w]
        } else {
            # met5 from the bus's via4 to the array's bus end
            asm::rect db $n metal5 [expr {$cx - 0.8}] $y0 [expr {$xe + 0.2}] $y1
            set yc [expr {($y0 + $y1) / 2.0}]
            asm::via db $n via4 $cx [asm::g $yc]
        }
        dict lappend span $n [expr {$yc - 1.0}] [expr {$yc + 1.0}]
    }
    dict for {n ys} $span {
        lassign [dict get $bx $n] cx w
        set ya [tcl::mathfunc::min {*}$ys]; set yb [tcl::mathfunc::max {*}$ys]
        # supply and bias pins at the top of the block
        if {$n in {vdd vss vcn vcp vref}} { set yb [expr {max($yb, $H + 2.0)}] }
        dict set span $n [list $ya $yb]
        asm::rect db $n metal4 [expr {$cx - $w / 2.0}] $ya [expr {$cx + $w / 2.0}] $yb
    }
    # pins on met4 at the top end of their bus, in the schematic's port order
    foreach p [dict get $nl ports] {
        if {![dict exists $span $p]} { error "filter layout: port $p has no bus" }
        lassign [dict get $bx $p] cx w
        set yb [lindex [dict get $span $p] 1]
        asm::label db $p metal4 [expr {$cx - 0.2}] [expr {$yb - 0.8}] [expr {$cx + 0.2}] [expr {$yb - 0.4}] \
            [expr {$p eq "vdd" ? "power" : $p eq "vss" ? "ground" : "signal"}]
    }
    dict for {n nm} $flt::names {
        lassign [dict get $bx $n] cx w
        set yb [lindex [dict get $span $n] 1]
        asm::label db $nm metal4 [expr {$cx - 0.2}] [expr {$yb - 0.8}] [expr {$cx + 0.2}] [expr {$yb - 0.4}] ""
    }
    return [dict create db $db nl $nl pitch $pitch H $H bx $bx cap [list $capx $capy] span $span]
}

# Build MAG (+ GDS in DIR); returns dict mag gds spice plan
proc flt::build {mag dir} {
    variable root
    file mkdir $dir [file dirname $mag]
    set mag [file normalize $mag]; set dir [file normalize $dir]
    set spice [xschem::netlist [file join $root filter filter.sch] [file join $dir lvs_netlist] 1]
    set p [plan $spice]
    set gds [asm::write [dict get $p db] $mag $dir [paths]]
    return [dict create mag $mag gds $gds spice $spice plan $p]
}

# the folders of the block's child cells
proc flt::paths {} { variable root; return [list [file join $root ota] [file join $root filter]] }

# LVS of MAG (flattened) against the reference REF; sign-off of a build (lib/assemble.tcl)
proc flt::lvs {mag ref dir} { return [asm::lvs $mag $ref filter $dir [paths]] }
proc flt::signoff {b dir pexfile} { return [asm::signoff $b filter $dir $pexfile [paths]] }

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [asm::main filter filter flt::build [flt::paths] $argv "thesis: 1.16 x 0.93 mm2 = 1.0788 mm2"]
}
