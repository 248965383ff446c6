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
    set sc [xschem::subckts $spice]
    set top filter
    set ports [dict get $sc $top ports]
    set insts {}
    foreach l [dict get $sc $top body] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match x* [lindex $w 0]]} continue
        set cell [lindex $w end]
        if {![dict exists $sc $cell]} continue
        set pins [dict get $sc $cell ports]
        set nets [lrange $w 1 [llength $pins]]
        set map {}
        foreach p $pins n $nets { lappend map $p $n }
        lappend insts [list [lindex $w 0] $cell $map]
    }
    return [dict create ports $ports insts $insts]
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
    set bx [dict create]
    set x [expr {$ox1 - $ox0 + 3.0}]
    set prev ""
    foreach {n w} $buses {
        if {$prev ne ""} {
            set gap [expr {$w < 1.0 && [dict get $buses $prev] < 1.0 ? 2.6 : 2.0}]
            set x [expr {$x + $gap}]
        }
        dict set bx $n [list [asm::g [expr {$x + $w / 2.0}]] $w]
        set x [expr {$x + $w}]
        set prev $n
    }
    set chanR $x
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
        set yc [expr {($y0 + $y1) / 2.0}]
        if {$from eq "ota"} {
            # met3 from the track's end to the bus's far edge, via3s over the bus width
            asm::rect db $n metal3 [expr {$xe - 0.2}] $y0 [expr {$cx + max($w / 2.0, 0.2)}] $y1
            set nv [expr {max(1, int(($w - 0.4) / 0.8) + 1)}]
            for {set v 0} {$v < $nv} {incr v} {
                asm::via db $n via3 [asm::g [expr {$cx + ($v - ($nv - 1) / 2.0) * 0.8}]] [asm::g $yc]
            }
        } else {
            # met5 from the bus's via4 to the array's bus end
            asm::rect db $n metal5 [expr {$cx - 0.8}] $y0 [expr {$xe + 0.2}] $y1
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
    set bad [asm::check [dict get $p db]]
    if {[llength $bad]} { error "filter layout: wiring of different nets too close: $bad" }
    set cell [file rootname [file tail $mag]]
    set gds [file join $dir $cell.gds]
    file delete -force $mag $gds
    set s [asm::script [dict get $p db] $cell [file dirname $mag] $gds [list [file join $root ota] [file join $root filter]]]
    signoff::magic $s [file join $dir build_$cell.log]
    if {![file exists $mag]} { error "filter layout: $mag not written (see $dir/build_$cell.log)" }
    asm::relpaths $mag
    return [dict create mag $mag gds $gds spice $spice plan $p]
}

# A flat copy of MAG (cell <cell>_flat in DIR) for LVS: the extraction of the hierarchical cell
# gives each OTA instance extra ports (its deep-n-well p-well islands), which netgen reports as
# port errors of the ota class; the flat copy has the same geometry without them.
proc flt::flat {mag dir} {
    variable root
    set mag [file normalize $mag]; set cell [file rootname [file tail $mag]]
    file mkdir $dir
    set dir [file normalize $dir]
    set f [file join $dir ${cell}_flat.mag]
    file delete -force $f
    set s "addpath [list [file join $root ota]]\naddpath [list [file join $root filter]]\ncd [list [file dirname $mag]]\nload [list $cell]\n"
    append s "select top cell\nexpand\nflatten ${cell}_flat\nload ${cell}_flat\ncd [list $dir]\nsave ${cell}_flat\n"
    signoff::magic $s [file join $dir flatten.log]
    if {![file exists $f]} { error "filter layout: $f not written" }
    return $f
}

# LVS of MAG (flattened) against the reference REF
proc flt::lvs {mag ref dir} {
    set f [flat $mag [file join $dir flat]]
    return [signoff::lvs $f $ref filter [file join $dir lvs]]
}

# Sign-off: dict drc_magic drc_klayout lvs pex ok
proc flt::signoff {b dir pexfile} {
    set mag [dict get $b mag]; set cell [file rootname [file tail $mag]]
    set dm [signoff::drc_magic $mag [file join $dir drc_magic_$cell.log]]
    set dk [signoff::drc_klayout [dict get $b gds] $cell [file join $dir $cell.lyrdb]]
    set ref [dict get $b spice]
    set lvs [lvs $mag $ref [file join $dir lvs_$cell]]
    set pex [signoff::pex $mag [dict get $b spice] filter $pexfile]
    set ok [expr {[dict get $dm count] == 0 && [dict get $dk count] == 0 && [dict get $lvs ok] && [dict get $pex ok]}]
    return [dict create drc_magic $dm drc_klayout $dk lvs $lvs pex $pex ok $ok ref $ref]
}

proc flt::area {mag} {
    set cd [asm::readmag $mag]
    # the bbox of a hierarchical cell: its own paint and its instances' boxes
    lassign [dict get $cd bbox] x0 y0 x1 y1
    set fh [open $mag]; set txt [read $fh]; close $fh
    set s 0.005
    foreach {- a b c d} [regexp -all -inline -line {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $txt] {
        set x0 [expr {min($x0,$a*$s)}]; set y0 [expr {min($y0,$b*$s)}]
        set x1 [expr {max($x1,$c*$s)}]; set y1 [expr {max($y1,$d*$s)}]
    }
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create -mag [file join $root filter filter.mag] -dir [file join $root run filter layout] -signoff 1 \
        -pex [file join $root run filter pex filter.spice]]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { puts stderr "usage: tclsh filter/layout.tcl ?-mag F? ?-dir D? ?-signoff 0|1? ?-pex F?"; exit 2 }
        dict set opt $k $v
    }
    set dir [file normalize [dict get $opt -dir]]
    set t0 [clock milliseconds]
    if {[catch {flt::build [dict get $opt -mag] $dir} b]} { puts stderr $b; exit 1 }
    lassign [flt::area [dict get $b mag]] w h
    set txt [format "filter %.2f x %.2f um = %.4f mm2 (thesis: 1.16 x 0.93 mm2 = 1.0788 mm2)\n" $w $h [expr {$w * $h * 1e-6}]]
    set fh [open [file join $dir area.txt] w]; puts -nonewline $fh $txt; close $fh
    puts -nonewline $txt
    puts "built [dict get $b mag] in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    puts "png [signoff::png [dict get $b gds] [file join $dir filter.png]]"
    set rc 0
    if {[dict get $opt -signoff]} {
        set t1 [clock milliseconds]
        set so [flt::signoff $b $dir [dict get $opt -pex]]
        puts "  DRC magic drc(full): [dict get $so drc_magic count] [dict get $so drc_magic why]"
        puts "  DRC KLayout sky130A_mr.drc (feol beol offgrid): [dict get $so drc_klayout count] [dict get $so drc_klayout why]"
        puts "  LVS netgen: [expr {[dict get $so lvs ok] ? "match" : "FAIL [dict get $so lvs why]"}] ([dict get $so lvs report])"
        puts "  PEX: [dict get $so pex file] ([dict get $so pex devices] devices, [dict get $so pex caps] capacitors) [dict get $so pex why]"
        puts "  sign-off time [format %.1f [expr {([clock milliseconds] - $t1) / 1000.0}]] s"
        set rc [expr {![dict get $so ok]}]
    }
    exit $rc
}
