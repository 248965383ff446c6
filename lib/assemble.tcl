# Generic assembly of a block from instances of the project's own Magic cells (tclsh side;
# the result is a Magic Tcl script that signoff::magic runs).
#   asm::readmag MAG             -> dict rects {layer {{x0 y0 x1 y1} ..}} labels {{name layer x0 y0 x1 y1} ..}
#                                   bbox {x0 y0 x1 y1} (um, the cell's own coordinates)
#   asm::pin CELLD NAME          -> {layer x0 y0 x1 y1} of port label NAME
#   asm::hwire CELLD NAME        -> {layer x0 y0 x1 y1}: the horizontal wire of NAME's label
#                                   (label's y band; x span of the label layer's rects on that
#                                   band chained from the label)
#   asm::hclear CELLD LAYER Y0 Y1 XA XB ?SP? -> 1 when no rect of LAYER in CELLD lies within SP of
#                                   the band [XA,XB] x [Y0,Y1] (the way out of a wire is free)
#   asm::new                     -> an empty route database (dict)
#   asm::use DB CELL INST X Y    place CELL (its origin) at X Y
#   asm::rect DB NET LAYER x0 y0 x1 y1   wiring of NET (recorded for the short check)
#   asm::via DB NET KIND X Y     via3 (met3-met4) or via4 (met4-met5) centred on X Y with pads
#   asm::label DB NET LAYER x0 y0 x1 y1 ?use?   a port label (port index = order of calls;
#                                   use signal|power|ground, "" = a net name only, no port)
#   asm::check DB                -> list of {net1 net2 layer} pairs of different nets whose
#                                   wiring on one layer is closer than the layer's spacing
#   asm::script DB CELL DIR GDS ?paths? -> Magic script: places, paints, labels, saves DIR/CELL.mag,
#                                   writes GDS
# Channel routing (used by filter/layout.tcl): horizontal runs on the pin's own layer (met3 out
# of an OTA track, met5 out of a caparray bus) into a channel of vertical met4 buses, one per
# net, with a via where a run meets its own bus; runs of one layer never share a y band, buses
# never share an x band, so nets cross only on different layers.
namespace eval asm {
    # min width / spacing (um) of the routing layers, sky130 (met3 0.3/0.3, met4 0.3/0.3, met5 1.6/1.6)
    variable sp [dict create metal3 0.3 metal4 0.3 metal5 1.6]
    # drawn via sizes in Magic's sky130A tech (cut + lower-metal enclosure) and pads
    variable via [dict create via3 {0.32 metal3 0.4 metal4 0.4} via4 {1.18 metal4 1.2 metal5 1.6}]
}

proc asm::g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc asm::readmag {mag} {
    set fh [open $mag]; set txt [read $fh]; close $fh
    set s 0.01
    if {[regexp {magscale (\d+) (\d+)} $txt -> a b]} { set s [expr {0.01 * $a / $b}] }
    set rects [dict create]; set labels {}; set layer ""
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach l [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            if {$layer in {checkpaint labels properties}} continue
            set r [list [expr {$a*$s}] [expr {$b*$s}] [expr {$c*$s}] [expr {$d*$s}]]
            dict lappend rects $layer $r
            set x0 [expr {min($x0,$a*$s)}]; set y0 [expr {min($y0,$b*$s)}]
            set x1 [expr {max($x1,$c*$s)}]; set y1 [expr {max($y1,$d*$s)}]
        } elseif {[regexp {^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $l -> ly a b c d nm]} {
            lappend labels [list $nm $ly [expr {$a*$s}] [expr {$b*$s}] [expr {$c*$s}] [expr {$d*$s}]]
        }
    }
    return [dict create rects $rects labels $labels bbox [list $x0 $y0 $x1 $y1]]
}

proc asm::pin {cd name} {
    set l [lsearch -inline -index 0 [dict get $cd labels] $name]
    if {$l eq ""} { error "asm::pin: no label $name" }
    return [lrange $l 1 end]
}

# The horizontal wire under a label: the label's y band, and in x the chain of rects of the
# label's layer that overlap that band, grown from the label (a strip Magic split into slabs
# around its vias counts as one wire).
proc asm::hwire {cd name} {
    lassign [pin $cd $name] ly lx0 ly0 lx1 ly1
    set band {}
    foreach r [dict get $cd rects $ly] {
        lassign $r a b c d
        if {$b < $ly1 - 1e-6 && $d > $ly0 + 1e-6} { lappend band $r }
    }
    set X0 $lx0; set X1 $lx1
    set grow 1
    while {$grow} {
        set grow 0
        foreach r $band {
            lassign $r a b c d
            if {$c >= $X0 - 1e-6 && $a <= $X1 + 1e-6 && ($a < $X0 - 1e-6 || $c > $X1 + 1e-6)} {
                set X0 [expr {min($X0,$a)}]; set X1 [expr {max($X1,$c)}]; set grow 1
            }
        }
    }
    return [list $ly $X0 $ly0 $X1 $ly1]
}

proc asm::hclear {cd layer y0 y1 xa xb {space ""}} {
    if {$space eq ""} { set s [dict get $asm::sp $layer] } else { set s $space }
    if {![dict exists $cd rects $layer]} { return 1 }
    foreach r [dict get $cd rects $layer] {
        lassign $r a b c d
        if {$c > $xa - $s + 1e-6 && $a < $xb + $s - 1e-6 && $d > $y0 - $s + 1e-6 && $b < $y1 + $s - 1e-6} { return 0 }
    }
    return 1
}

proc asm::new {} { return [dict create uses {} rects {} labels {}] }

proc asm::use {dbv cell inst x y} {
    upvar $dbv db
    dict lappend db uses [list $cell $inst [g $x] [g $y]]
}

proc asm::rect {dbv net layer x0 y0 x1 y1} {
    upvar $dbv db
    dict lappend db rects [list $net $layer [g [expr {min($x0,$x1)}]] [g [expr {min($y0,$y1)}]] [g [expr {max($x0,$x1)}]] [g [expr {max($y0,$y1)}]]]
}

proc asm::via {dbv net kind x y} {
    upvar $dbv db
    variable via
    lassign [dict get $via $kind] s lo plo hi phi
    rect db $net $lo [expr {$x - $plo/2}] [expr {$y - $plo/2}] [expr {$x + $plo/2}] [expr {$y + $plo/2}]
    rect db $net $hi [expr {$x - $phi/2}] [expr {$y - $phi/2}] [expr {$x + $phi/2}] [expr {$y + $phi/2}]
    rect db $net $kind [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
}

proc asm::label {dbv net layer x0 y0 x1 y1 {use signal}} {
    upvar $dbv db
    dict lappend db labels [list $net $layer [g $x0] [g $y0] [g $x1] [g $y1] $use]
}

# Spacing check of the added wiring: different nets on one layer closer than its spacing.
proc asm::check {db} {
    variable sp
    set bad {}
    set rs [dict get $db rects]
    set n [llength $rs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rs $i] na la a0 b0 a1 b1
        if {![dict exists $sp $la]} continue
        set s [dict get $sp $la]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rs $j] nb lb c0 d0 c1 d1
            if {$lb ne $la || $na eq $nb} continue
            if {$c0 < $a1 + $s - 1e-6 && $a0 < $c1 + $s - 1e-6 && $d0 < $b1 + $s - 1e-6 && $b0 < $d1 + $s - 1e-6} {
                lappend bad [list $na $nb $la]
            }
        }
    }
    return [lsort -unique $bad]
}

proc asm::script {db cell dir gds {paths {}}} {
    set s "drc off\nsnap internal\n"
    foreach p $paths { append s "addpath [list $p]\n" }
    # an empty cell of that name: a plain load would read an older CELL.mag from the search
    # path (the block's own folder is on it when the output goes elsewhere, as in the tests)
    # and paint over it, so a fresh build could never lose a shape
    append s "cd [list $dir]\ncellname create [list $cell]\nload [list $cell]\n"
    foreach u [dict get $db uses] {
        lassign $u c inst x y
        append s "box ${x}um ${y}um ${x}um ${y}um\ngetcell [list $c] child 0 0\nidentify [list $inst]\n"
    }
    set order {}
    foreach r [dict get $db rects] {
        lassign $r net l x0 y0 x1 y1
        # metals before vias (a via painted on bare ground takes its metals with it anyway)
        lappend order [list [expr {[string match via* $l] ? 1 : 0}] $r]
    }
    foreach o [lsort -integer -index 0 $order] {
        lassign [lindex $o 1] net l x0 y0 x1 y1
        append s "box ${x0}um ${y0}um ${x1}um ${y1}um\npaint $l\n"
    }
    set k 0
    foreach lb [dict get $db labels] {
        lassign $lb net l x0 y0 x1 y1 use
        incr k
        append s "box ${x0}um ${y0}um ${x1}um ${y1}um\nlabel [list $net] FreeSans 0.4 0 0 0 c $l\n"
        if {$use ne ""} { append s "port make $k\nport use $use\nport class inout\n" } else { incr k -1 }
    }
    append s "select top cell\nsave [list $cell]\n"
    if {$gds ne ""} { append s "gds write [list $gds]\n" }
    return $s
}

# Rewrite absolute cell paths in the use lines of MAG relative to MAG's folder (Magic reads a
# relative use path from the parent cell's folder), so the cell does not depend on the clone.
proc asm::relpaths {mag} {
    set mag [file normalize $mag]
    set here [file split [file dirname $mag]]
    set fh [open $mag]; set txt [read $fh]; close $fh
    set out {}
    foreach l [split $txt \n] {
        if {[regexp {^(use \S+\s+\S+)\s+(/\S+)$} $l -> head p]} {
            set ps [file split $p]
            set k 0
            while {$k < [llength $here] && $k < [llength $ps] && [lindex $here $k] eq [lindex $ps $k]} { incr k }
            set rel [concat [lrepeat [expr {[llength $here] - $k}] ..] [lrange $ps $k end]]
            set l "$head [expr {[llength $rel] ? [file join {*}$rel] : "."}]"
        }
        lappend out $l
    }
    set fh [open $mag w]; puts -nonewline $fh [join $out \n]; close $fh
}

# ---------------------------------------------------------------- channel routing helpers
# A met3 run from a cell's horizontal track (right end XE, band Y0..Y1) to the far edge of
# the met4 bus of NET centred on CX (width W), with a row of via3s over the bus; returns the
# run's centre height.
proc asm::tap3 {dbv net xe y0 y1 cx w} {
    upvar $dbv db
    rect db $net metal3 [expr {$xe - 0.2}] $y0 [expr {$cx + max($w / 2.0, 0.2)}] $y1
    set yc [expr {($y0 + $y1) / 2.0}]
    set nv [expr {max(1, int(($w - 0.4) / 0.8) + 1)}]
    for {set v 0} {$v < $nv} {incr v} {
        via db $net via3 [g [expr {$cx + ($v - ($nv - 1) / 2.0) * 0.8}]] [g $yc]
    }
    return $yc
}

# Bus x positions of a channel: BUSES {net width ..} from the left edge X (2.6 um between two
# narrow buses, 2.0 um otherwise); returns {bx {net {cx w} ..} right R}.
proc asm::channel {buses x} {
    set bx [dict create]
    set prev ""
    foreach {n w} $buses {
        if {$prev ne ""} {
            set x [expr {$x + ($w < 1.0 && [dict get $buses $prev] < 1.0 ? 2.6 : 2.0)}]
        }
        dict set bx $n [list [g [expr {$x + $w / 2.0}]] $w]
        set x [expr {$x + $w}]
        set prev $n
    }
    return [dict create bx $bx right $x]
}

# ---------------------------------------------------------------- hierarchical blocks
# The instances of LEAVES (cell names) below subckt TOP of an LVS netlist, through any other
# subckt levels: list of {inst cell {pin net ..}} in netlist order; nets are TOP's where a
# port reaches TOP, else the net's name in the subckt that holds the instance.
proc asm::leaves {spice top leaves} {
    set sc [xschem::subckts $spice]
    return [Leaves $sc $top $leaves {}]
}
proc asm::Leaves {sc cell leaves up} {
    set out {}
    foreach l [dict get $sc $cell body] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match x* [lindex $w 0]]} continue
        set sub [lindex $w end]
        if {![dict exists $sc $sub]} continue
        set pins [dict get $sc $sub ports]
        set map {}
        foreach p $pins n [lrange $w 1 [llength $pins]] {
            lappend map $p [expr {[dict exists $up $n] ? [dict get $up $n] : $n}]
        }
        if {$sub in $leaves} {
            lappend out [list [lindex $w 0] $sub $map]
        } else {
            lappend out {*}[Leaves $sc $sub $leaves $map]
        }
    }
    return $out
}

# A flat copy of MAG (cell <cell>_flat in DIR; PATHS: the folders of its child cells) for LVS:
# the extraction of a hierarchical cell gives each child its deep-n-well p-well islands as
# ports, which netgen reports as port errors of the child class; the flat copy has the same
# geometry without them.
proc asm::flat {mag dir paths} {
    set mag [file normalize $mag]; set cell [file rootname [file tail $mag]]
    file mkdir $dir
    set dir [file normalize $dir]
    set f [file join $dir ${cell}_flat.mag]
    file delete -force $f
    set s ""
    foreach p $paths { append s "addpath [list $p]\n" }
    append s "cd [list [file dirname $mag]]\nload [list $cell]\n"
    append s "select top cell\nexpand\nflatten ${cell}_flat\nload ${cell}_flat\ncd [list $dir]\nsave ${cell}_flat\n"
    signoff::magic $s [file join $dir flatten.log]
    if {![file exists $f]} { error "asm::flat: $f not written" }
    return $f
}

# LVS of MAG (flattened) against the schematic netlist REF, subckt TOP
proc asm::lvs {mag ref top dir paths} {
    set f [flat $mag [file join $dir flat] $paths]
    return [signoff::lvs $f $ref $top [file join $dir lvs]]
}

# Sign-off of a built block B (dict mag gds spice) whose schematic subckt is TOP: both DRC
# decks on the whole cell, LVS of the flat copy, PEX (C + coupling) to PEXFILE.
# Returns dict drc_magic drc_klayout lvs pex ok ref
proc asm::signoff {b top dir pexfile paths} {
    set mag [dict get $b mag]; set cell [file rootname [file tail $mag]]
    set dm [signoff::drc_magic $mag [file join $dir drc_magic_$cell.log]]
    set dk [signoff::drc_klayout [dict get $b gds] $cell [file join $dir $cell.lyrdb]]
    set ref [dict get $b spice]
    set lvs [lvs $mag $ref $top [file join $dir lvs_$cell] $paths]
    set pex [signoff::pex $mag $ref $top $pexfile]
    set ok [expr {[dict get $dm count] == 0 && [dict get $dk count] == 0 && [dict get $lvs ok] && [dict get $pex ok]}]
    return [dict create drc_magic $dm drc_klayout $dk lvs $lvs pex $pex ok $ok ref $ref]
}

# Width and height (um) of a hierarchical cell: its own paint and its instances' boxes
proc asm::area {mag} {
    set cd [readmag $mag]
    lassign [dict get $cd bbox] x0 y0 x1 y1
    set fh [open $mag]; set txt [read $fh]; close $fh
    set s 0.005
    # each instance's box (child coordinates) through its transform (a b c / d e f)
    set re {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)\nbox (-?\d+) (-?\d+) (-?\d+) (-?\d+)$}
    foreach {- ta tb tc td te tf a b c d} [regexp -all -inline -line $re $txt] {
        foreach {u v} [list $a $b $c $d $a $d $c $b] {
            set X [expr {($ta * $u + $tb * $v + $tc) * $s}]; set Y [expr {($td * $u + $te * $v + $tf) * $s}]
            set x0 [expr {min($x0,$X)}]; set y0 [expr {min($y0,$Y)}]
            set x1 [expr {max($x1,$X)}]; set y1 [expr {max($y1,$Y)}]
        }
    }
    return [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# Write the block's MAG (+ GDS in DIR) from the route database DB (PATHS: child folders)
proc asm::write {db mag dir paths} {
    set bad [check $db]
    if {[llength $bad]} { error "[file tail $mag]: wiring of different nets too close: $bad" }
    set cell [file rootname [file tail $mag]]
    set gds [file join $dir $cell.gds]
    file delete -force $mag $gds
    signoff::magic [script $db $cell [file dirname $mag] $gds $paths] [file join $dir build_$cell.log]
    if {![file exists $mag]} { error "$mag not written (see $dir/build_$cell.log)" }
    relpaths $mag
    return $gds
}

# Command-line driver of a block layout script: BUILD is a command taking {mag dir} and
# returning dict mag gds spice; TOP the schematic subckt; PATHS the child folders.
#   argv: ?-mag F? ?-dir D? ?-signoff 0|1? ?-pex F?   (defaults: BLK/<top>.mag, run/BLK/layout,
#   1, run/BLK/pex/<top>.spice). Prints area (THESIS text beside it), time, PNG and sign-off
#   results; returns the exit code.
proc asm::main {blk top build paths argv thesis} {
    set root $env::root
    set opt [dict create -mag [file join $root $blk $top.mag] -dir [file join $env::run $blk layout] -signoff 1 \
        -pex [file join $env::run $blk pex $top.spice]]
    set opt [env::opts $opt $argv]
    set dir [file normalize [dict get $opt -dir]]
    file mkdir $dir
    set t0 [clock milliseconds]
    if {[catch {{*}$build [dict get $opt -mag] $dir} b]} { puts stderr $b; return 1 }
    lassign [area [dict get $b mag]] w h
    set txt [format "%s %.2f x %.2f um = %.4f mm2 (%s)\n" $top $w $h [expr {$w * $h * 1e-6}] $thesis]
    set fh [open [file join $dir area.txt] w]; puts -nonewline $fh $txt; close $fh
    puts -nonewline $txt
    puts "built [dict get $b mag] in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    puts "png [signoff::png [dict get $b gds] [file join $dir $top.png]]"
    if {![dict get $opt -signoff]} { return 0 }
    set t1 [clock milliseconds]
    set so [signoff $b $top $dir [dict get $opt -pex] $paths]
    set r [file join $env::run $blk]
    set txt "  DRC magic drc(full): [dict get $so drc_magic count] errors [dict get $so drc_magic why]\n"
    append txt "  DRC KLayout sky130A_mr.drc (feol beol offgrid): [dict get $so drc_klayout count] errors [dict get $so drc_klayout why]\n"
    append txt "  LVS netgen (flat copy vs the xschem LVS netlist): [expr {[dict get $so lvs ok] ? "circuits match uniquely" : "FAIL [dict get $so lvs why]"}] ([string map [list $r/ {}] [dict get $so lvs report]])\n"
    append txt "  PEX (C + coupling): [string map [list $root/ {}] [dict get $so pex file]] ([dict get $so pex devices] devices, [dict get $so pex caps] capacitors) [dict get $so pex why]\n"
    append txt "  sign-off time [format %.1f [expr {([clock milliseconds] - $t1) / 1000.0}]] s\n"
    puts -nonewline $txt
    # the summary the datasheet reads
    set fh [open [file join $dir signoff.txt] w]; puts -nonewline $fh $txt; close $fh
    return [expr {![dict get $so ok]}]
}
