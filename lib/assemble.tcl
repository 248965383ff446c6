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
    append s "cd [list $dir]\nload [list $cell]\n"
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
