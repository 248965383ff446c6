# Generic scripted layout of a transistor-level cell from its xschem LVS netlist.
# Runs inside Magic (sky130A tech): source it and call
#   layout::build CELL NETLIST OUTMAG ?-gds GDS? ?-sites FILE? ?-override {path {W w} ..}?
#                 ?-groups {subckt {{dev dev ..} ..} ..}?
# The reading half (layout::flat: flattened devices with their nets) is plain Tcl and also
# works in tclsh.
#
# Scheme (one row of NMOS-like devices below a routing channel, one row above it):
#  - every device is a kit generator cell (magic::gencell_makecell sky130::sky130_fd_pr__*)
#    with its own guard ring (p-tap ring for nfet, n-tap ring and n-well for pfet); the ring
#    is the body terminal and is routed to the body net like any other terminal;
#  - an NMOS whose body is not the ground net sits in its own p-well island: deep n-well
#    under it, an n-well ring around it (tied to the supply net when the cell has one);
#  - each terminal (source/drain strip, gate pad on the channel side, ring corner) gets a
#    via1 and a vertical met2 stub to the channel; each net owns one horizontal met3 track
#    there (via2 at the stub's end). met2 runs only vertically, met3 only horizontally, so
#    different nets cross but never touch;
#  - ports are labelled on their met3 track, in the subckt's port order; internal nets of the
#    cell's own level get a plain label there too (named in extracted netlists).
# The finished cell is flattened (self-contained .mag, no child cells).
# nf > 1: one stub per source/drain strip and per finger gate; m > 1: m separate devices.
# Order in a row: netlist order, except matched groups (-groups: per subckt, lists of device
# names as in the schematic, e.g. {MDUM1 M1 M4 MDUM2}): each instance of the subckt gets its
# group's devices side by side in its row, in the listed order, where the group's first
# device (in netlist order) would have gone. Group members of one size have the same
# generator cell, so their terminals and stubs repeat at the same offsets.

namespace eval layout {
    variable here [file dirname [file normalize [info script]]]
    # rules used (um): see the sky130 periodic table; checked by drc(full) and the KLayout deck
    variable P
    array set P {
        gap 1.5  gapdnw 6.0  track 0.4  pitch 0.9  stub 0.3  m1pad 0.38 v1 0.26 m2pad 0.38
        v2 0.28 m2pad2 0.46  holem 0.45 dnwenc 1.03 nwover 0.4 chanm 1.0
    }
}
source [file join $layout::here xschem.tcl]

# ------------------------------------------------------------------ netlist reading
# Flattened devices with nets, below subckt top (default: first .subckt of an LVS netlist).
# Returns dict: ports {..} devs {list of dicts path model W L nf d g s b cell name}
# (cell: the subckt the device is drawn in, name: its name there, lower case as netlisted)
# (m > 1 expanded into copies path#k). Internal nets are named by instance path (xc.a).
proc layout::flat {file {top ""}} {
    set sc [xschem::subckts $file]
    if {$top eq ""} { set top [lindex [dict keys $sc] 1] }
    set ports [dict get $sc $top ports]
    set map [dict create]
    foreach p $ports { dict set map $p $p }
    return [dict create ports $ports devs [Flat $sc $top "" $map]]
}

proc layout::Flat {sc cell prefix map} {
    set out {}
    foreach l [dict get $sc $cell body] {
        set tok [regexp -all -inline {[^\s=']+='[^']*'|\S+} $l]
        set name [lindex $tok 0]
        if {[string index $name 0] ne "x"} { error "layout::flat: $cell: element $name not handled" }
        set params [dict create]; set pos {}
        foreach t [lrange $tok 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set params $k $v } else { lappend pos $t }
        }
        set model [lindex $pos end]
        set nets [lmap n [lrange $pos 0 end-1] {
            expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"}
        }]
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {[string match sky130_fd_pr__res_* $model] || [string match sky130_fd_pr__cap_* $model]} {
            # two-terminal devices (+ body for the resistor): d = first pin, s = second,
            # b = body (resistor) or the second pin (capacitor); g repeats d
            set b [expr {[llength $nets] > 2 ? [lindex $nets 2] : [lindex $nets 1]}]
            # a fixed-width resistor (res_high_po_0p35 ...) carries its width in its name
            if {[regexp {res_high_po_(\d)p(\d+)$} $model -> wi wf]} { dict set params w $wi.$wf }
            for {set k 1} {$k <= $m} {incr k} {
                lappend out [dict create path $prefix$name[expr {$m > 1 ? "#$k" : ""}] \
                    model [string range $model 14 end] W [dict get $params w] L [dict get $params l] nf 1 \
                    d [lindex $nets 0] g [lindex $nets 0] s [lindex $nets 1] b $b cell $cell name $name]
            }
        } elseif {[string match sky130_fd_pr__* $model]} {
            set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
            for {set k 1} {$k <= $m} {incr k} {
                lappend out [dict create path $prefix$name[expr {$m > 1 ? "#$k" : ""}] \
                    model [string range $model 14 end] W [dict get $params w] L [dict get $params l] nf $nf \
                    d [lindex $nets 0] g [lindex $nets 1] s [lindex $nets 2] b [lindex $nets 3] \
                    cell $cell name $name]
            }
        } elseif {[dict exists $sc $model]} {
            set sub [dict create]
            foreach p [dict get $sc $model ports] n $nets { dict set sub $p $n }
            for {set k 1} {$k <= $m} {incr k} {
                lappend out {*}[Flat $sc $model $prefix$name[expr {$m > 1 ? "#$k" : ""}]. $sub]
            }
        } else { error "layout::flat: $name: unknown subckt $model" }
    }
    return $out
}

# ------------------------------------------------------------------ geometry helpers (um)
proc layout::g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc layout::box {x0 y0 x1 y1} {
    magic::box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
}
proc layout::paint {layer x0 y0 x1 y1} { box $x0 $y0 $x1 $y1; magic::paint $layer }
proc layout::sq {layer x y s} { paint $layer [expr {$x - $s/2.0}] [expr {$y - $s/2.0}] [expr {$x + $s/2.0}] [expr {$y + $s/2.0}] }

# Rectangles of a saved .mag file: dict layer -> list of {x0 y0 x1 y1} in um.
# The rectangles of the generated cell NAME (saved into TMPDIR, the current cell kept)
proc layout::Genrects {name tmpdir} {
    set f [file join $tmpdir $name.mag]
    set cur [magic::cellname list self]
    magic::load $name
    magic::save $f
    magic::load $cur
    return [magrects $f]
}

proc layout::magrects {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $txt -> a b]} { set scale [expr {0.01 * $a / $b}] }
    set d [dict create]; set layer ""
    foreach l [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c e]} {
            dict lappend d $layer [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$e*$scale}]]
        }
    }
    return $d
}
proc layout::bbox {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
        set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# Generate one device cell, return dict with its geometry (cell-relative um).
variable layout::gencache [dict create]
proc layout::gendev {model W L nf tmpdir} {
    variable gencache
    set key [list $model $W $L $nf]
    if {[dict exists $gencache $key]} { return [dict get $gencache $key] }
    if {[string match res_* $model] || [string match cap_* $model]} {
        set d [genpassive $model $W $L $tmpdir]
        dict set gencache $key $d
        return $d
    }
    # the generator's w is per finger; the schematic's W is the total
    set wf [format %.3f [expr {double($W) / $nf}]]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model w $wf l $L nf $nf m 1 \
        guard 1 topc 1 botc 1 full_metal 1]
    set r [Genrects $name $tmpdir]
    set pmos [string match p* $model]
    set dc [expr {$pmos ? "pdiffc" : "ndiffc"}]
    set tc [expr {$pmos ? "nsubdiffcont" : "psubdiffcont"}]
    set td [expr {$pmos ? "nsubdiff" : "psubdiff"}]
    # source/drain: the diffusion contact strips, left to right
    set strips [lsort -real -index 0 [dict get $r $dc]]
    if {[llength $strips] != $nf + 1} { error "layout: $name: [llength $strips] diffusion contact strips for nf=$nf" }
    set pcs [lsort -real -index 0 [dict get $r polycont]]
    set ymid [expr {([lindex [bbox $pcs] 1] + [lindex [bbox $pcs] 3]) / 2.0}]
    set gtop [lmap p $pcs { if {[lindex $p 1] > $ymid} { set p } else continue }]
    set gbot [lmap p $pcs { if {[lindex $p 1] < $ymid} { set p } else continue }]
    if {[llength $gtop] != $nf || [llength $gbot] != $nf} { error "layout: $name: gate contacts [llength $gtop]/[llength $gbot] for nf=$nf" }
    set ring [bbox [concat [dict get $r $td] [dict get $r $tc]]]
    set well [bbox [concat [expr {[dict exists $r nwell] ? [dict get $r nwell] : {}}] \
                           [expr {[dict exists $r pwell] ? [dict get $r pwell] : {}}] [list $ring]]]
    set d [dict create name $name pmos $pmos strips $strips gbot $gbot gtop $gtop \
        ring $ring well $well]
    # short single-finger devices (L 0.15): gate and strips too close for three stubs side by
    # side. The gate jogs on met1 out past the ring's left side (at its contact's height, above
    # the strips' met1), the right strip jogs on met1 out past the ring's right side (at mid
    # height); the left strip and the ring corner keep their stubs. Met1 crosses only the
    # ring's li. Only devices the plain scheme cannot take get this.
    set sx [lmap sp $strips {expr {([lindex $sp 0] + [lindex $sp 2]) / 2.0}}]
    if {$nf == 1 && [lindex $sx 1] - [lindex $sx 0] < 1.06} {
        lassign $ring rx0 ry0 rx1 ry1
        set gx [expr {$rx0 - 0.6}]; set dx [expr {$rx1 + 0.6}]
        dict set d jog [list $gx $dx]
        lassign $well wx0 wy0 wx1 wy1
        dict set d well [list [expr {min($wx0, $gx - 0.19)}] $wy0 [expr {max($wx1, $dx + 0.19)}] $wy1]
    }
    dict set gencache $key $d
    return $d
}

# Resistor (res_high_po*, bottom row, vertical, p-tap guard ring = body) or MIM capacitor
# (cap_mim_m3_1, top row). Returns the geometry dict with kind passive: terms {role dx dy
# kind} for its row (role d/s/b: the device's nets) and extra paint {layer x0 y0 x1 y1}
# (cell-relative um) that brings each terminal to a via1 (met1 kinds) or via2 (kind m3).
#  - resistor: the near end's contact (li + met1 from the generator) takes the via1 in place;
#    the far end jogs on met1 out beside the guard ring (met1 crosses only the ring's li)
#  - capacitor: the bottom plate (met3) gets a met3 tab below the plate for its via2; the
#    top plate (met4 over the capm) gets a met4 tab down past the plate's edge, via3 onto a
#    met3 island (0.6 um from the plate) with the via2 stacked on it
proc layout::genpassive {model W L tmpdir} {
    if {[string match res_high_po* $model]} {
        set fixed {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
        set wk [format %.2f $W]
        if {[dict exists $fixed $wk]} {
            set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_[dict get $fixed $wk] \
                l $L nx 1 guard 1 full_metal 1]
        } else {
            set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po w $W l $L nx 1 guard 1 full_metal 1]
        }
        set row 0
    } elseif {$model eq "cap_mim_m3_1"} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $W l $L nx 1 ny 1]
        set row 1
    } else { error "layout: device $model not handled" }
    set r [Genrects $name $tmpdir]
    set paint {}
    if {$row == 0} {
        # end contacts (xpolycontact), top = channel side
        set ends [lsort -real -index 1 [dict get $r xpolycontact]]
        lassign [lindex $ends end] a b c e
        set xt [expr {($a+$c)/2.0}]; set yt [expr {($b+$e)/2.0}]
        lassign [lindex $ends 0] a b c e
        set yb [expr {($b+$e)/2.0}]
        set ring [bbox [concat [dict get $r psubdiff] [dict get $r psubdiffcont]]]
        lassign $ring rx0 ry0 rx1 ry1
        set xj [expr {$rx1 + 0.6}]
        lappend paint [list metal1 [expr {$xt - 0.15}] [expr {$yb - 0.15}] [expr {$xj + 0.19}] [expr {$yb + 0.15}]]
        set terms [list [list d $xt $yt sd] [list s $xj $yb sd] [list b [expr {$rx0 + 0.085}] [expr {$ry1 - 0.085}] ring]]
        set well [bbox [concat [dict get $r pwell] [list [list $rx0 $ry0 [expr {$xj + 0.19}] $ry1]]]]
    } else {
        set plate [bbox [dict get $r metal3]]
        set capm [bbox [dict get $r mimcap]]
        lassign $plate px0 py0 px1 py1
        lassign $capm cx0 cy0 cx1 cy1
        # bottom plate tab (met3) right of centre, top plate tab (met4) left of centre
        set xb [expr {$cx1 - 1.5}]; set xt [expr {$cx0 + 1.5}]
        # the top plate's met3 island clears the capm by 1.34 (capm.11), the bottom plate
        # tab is the plate's own metal3
        set yv [expr {$cy0 - 1.34 - 0.3 - 0.1}]
        lappend paint [list metal3 [expr {$xb - 0.3}] $yv [expr {$xb + 0.3}] $py0]
        lappend paint [list metal3 [expr {$xb - 0.3}] [expr {$yv - 0.3}] [expr {$xb + 0.3}] [expr {$yv + 0.3}]]
        lappend paint [list metal4 [expr {$xt - 0.3}] [expr {$yv - 0.3}] [expr {$xt + 0.3}] [expr {$cy0 + 0.5}]]
        lappend paint [list metal3 [expr {$xt - 0.3}] [expr {$yv - 0.3}] [expr {$xt + 0.3}] [expr {$yv + 0.3}]]
        lappend paint [list via3 [expr {$xt - 0.16}] [expr {$yv - 0.16}] [expr {$xt + 0.16}] [expr {$yv + 0.16}]]
        set terms [list [list s $xb $yv m3] [list d $xt $yv m3]]
        set ring $plate
        set well [list $px0 [expr {$yv - 0.6}] $px1 $py1]
    }
    return [dict create name $name pmos $row passive 1 terms $terms paint $paint ring $ring well $well]
}

# Channel-side terminals of a placed device relative to its origin: {net dx dy kind}.
# d.row 0 = below the channel (terminals reach up), 1 = above (reach down).
proc layout::relterms {d hassup sup} {
    variable P
    set geo [dict get $d geo]
    set r [dict get $d row]
    set terms {}
    if {[dict exists $geo jog]} {
        lassign [dict get $geo jog] gx jx
        # the left strip's via1 pad sits 0.02 left of centre (met1.2 to the right strip)
        lassign [lindex [dict get $geo strips] 0] a b c e
        lappend terms [list [dict get $d d] [expr {($a+$c)/2.0 - 0.02}] [expr {($b+$e)/2.0}] sd]
        lassign [lindex [dict get $geo strips] 1] a b c e
        lappend terms [list [dict get $d s] $jx [expr {($b+$e)/2.0}] jog [expr {($a+$c)/2.0}] [expr {($b+$e)/2.0}]]
        lassign [lindex [dict get $geo [expr {$r == 0 ? "gtop" : "gbot"}]] 0] a b c e
        lappend terms [list [dict get $d g] $gx [expr {($b+$e)/2.0}] jog [expr {($a+$c)/2.0}] [expr {($b+$e)/2.0}]]
        lassign [dict get $geo ring] a b c e
        lappend terms [list [dict get $d b] [expr {$a + 0.085}] [expr {$r == 0 ? $e - 0.085 : $b + 0.085}] ring]
        return [CheckTerms $d $terms]
    }
    if {[dict exists $geo passive]} {
        foreach t [dict get $geo terms] {
            lassign $t role dx dy kind
            lappend terms [list [dict get $d $role] $dx $dy $kind]
        }
        return [CheckTerms $d $terms]
    }
    # source/drain strips alternate d s d s ... (fingers share them)
    set k 0
    foreach sp [dict get $geo strips] {
        lassign $sp a b c e
        lappend terms [list [dict get $d [expr {$k % 2 ? "s" : "d"}]] [expr {($a+$c)/2.0}] [expr {($b+$e)/2.0}] sd]
        incr k
    }
    # one gate contact per finger, on the channel side
    foreach gp [dict get $geo [expr {$r == 0 ? "gtop" : "gbot"}]] {
        lassign $gp a b c e
        lappend terms [list [dict get $d g] [expr {($a+$c)/2.0}] [expr {($b+$e)/2.0}] gate]
    }
    # ring (body): its corner on the channel side, left
    lassign [dict get $geo ring] a b c e
    lappend terms [list [dict get $d b] [expr {$a + 0.085}] [expr {$r == 0 ? $e - 0.085 : $b + 0.085}] ring]
    if {[dict get $d iso] && $hassup} {
        # n-tap of the deep n-well ring (see build), tied to the supply
        set bw [expr {$P(dnwenc) + $P(nwover)}]
        lappend terms [list $sup [expr {$a - $P(holem) - $bw/2.0}] \
            [expr {$r == 0 ? $e + $P(holem) + $bw/2.0 : $b - $P(holem) - $bw/2.0}] ntap]
    }
    return [CheckTerms $d $terms]
}
# stubs of different nets must clear each other (stub 0.3 beside a via2 pad 0.46,
# spacing 0.14; the via2 pads of different nets sit on different tracks)
proc layout::CheckTerms {d terms} {
    foreach t1 $terms {
        foreach t2 $terms {
            if {[lindex $t1 0] ne [lindex $t2 0] && abs([lindex $t1 1] - [lindex $t2 1]) < 0.53} {
                error "layout: [dict get $d path]: terminals at x [format %.3f [lindex $t1 1]] and [format %.3f [lindex $t2 1]] too close for the stub scheme (L too short?)"
            }
        }
    }
    return $terms
}

# Devices in placement order: netlist order, each matched group (GROUPS: subckt -> list of
# name lists) gathered at its first member, members in the listed order. A group is one
# instance of its subckt (devices sharing the path prefix); m > 1 copies stay together.
proc layout::Grouped {devs groups} {
    set key [dict create]; set members [dict create]
    foreach d $devs {
        set c [dict get $d cell]
        if {![dict exists $groups $c]} continue
        set pre [string range [dict get $d path] 0 [string last . [dict get $d path]]]
        set gi 0
        foreach grp [dict get $groups $c] {
            set pos [lsearch -exact [lmap n $grp {string tolower x$n}] [string tolower [dict get $d name]]]
            if {$pos >= 0} {
                set k [list $pre $c $gi]
                dict set key [dict get $d path] $k
                dict lappend members $k [list $pos [dict set d grp $k]]
            }
            incr gi
        }
    }
    set out {}; set done {}
    foreach d $devs {
        set p [dict get $d path]
        if {![dict exists $key $p]} { lappend out [dict set d grp ""]; continue }
        set k [dict get $key $p]
        if {$k in $done} continue
        lappend done $k
        foreach pd [lsort -integer -index 0 [dict get $members $k]] { lappend out [lindex $pd 1] }
    }
    return $out
}

# ------------------------------------------------------------------ the build
proc layout::build {cell netlist outmag args} {
    variable P
    set opt [dict merge {-gds "" -sites "" -override {} -groups {} -gnd vss -sup vdd} $args]
    set tmp [file join $env::run tmp gen_$cell]
    if {[dict get $opt -gds] ne ""} { set tmp [file join [file dirname [dict get $opt -gds]] gen_$cell] }
    file mkdir $tmp
    set net [flat $netlist $cell]
    set ports [dict get $net ports]
    set gnd [dict get $opt -gnd]; set sup [dict get $opt -sup]
    set hassup [expr {$sup in $ports}]

    set bname ${cell}__build
    magic::load $bname
    magic::addpath $tmp
    magic::box 0 0 0 0
    # devices and their geometry
    set devs {}
    foreach d [dict get $net devs] {
        set p [dict get $d path]
        if {[dict exists $opt -override $p]} { set d [dict merge $d [dict get $opt -override $p]] }
        set geo [gendev [dict get $d model] [dict get $d W] [dict get $d L] [dict get $d nf] $tmp]
        dict set d geo $geo
        # isolated p-well island: NMOS whose body is not the ground net
        set iso [expr {![dict get $geo pmos] && [dict get $d b] ne $gnd && ![dict exists $geo passive]}]
        dict set d iso $iso
        lassign [dict get $geo well] x0 y0 x1 y1
        if {$iso} {
            lassign [dict get $geo ring] x0 y0 x1 y1
            set e [expr {$P(holem) + $P(dnwenc) + $P(nwover)}]
            set x0 [expr {$x0 - $e}]; set y0 [expr {$y0 - $e}]; set x1 [expr {$x1 + $e}]; set y1 [expr {$y1 + $e}]
        }
        dict set d outer [list $x0 $y0 $x1 $y1]
        lappend devs $d
    }
    # rows: NMOS-like (nfet) below the channel, PMOS above; matched groups side by side
    set rows {{} {}}
    foreach d [Grouped $devs [dict get $opt -groups]] { lset rows [dict get $d geo pmos] [concat [lindex $rows [dict get $d geo pmos]] [list $d]] }

    # nets and tracks: ports first in port order, then internal nets (cells with matched
    # groups: see below)
    set nlist {}
    foreach d $devs { foreach t {d g s b} { set n [dict get $d $t]; if {$n ni $nlist} { lappend nlist $n } } }
    set anyiso 0; foreach d $devs { if {[dict get $d iso]} { set anyiso 1 } }
    if {$hassup && $anyiso && $sup ni $nlist} { lappend nlist $sup }
    set order {}
    foreach p $ports { if {$p in $nlist} { lappend order $p } }
    foreach n $nlist { if {$n ni $order} { lappend order $n } }
    # a cell with matched groups (which slide as one) orders its tracks by row instead: nets
    # of bottom-row terminals low in the channel, of top-row ones high (by the top-row share of
    # each net's terminals; ties keep the order above), so fewer stubs cross
    set grouped 0
    foreach d [concat {*}$rows] { if {[dict get $d grp] ne ""} { set grouped 1 } }
    if {$grouped} {
        foreach n $order { set nt($n) 0; set nb($n) 0 }
        foreach d $devs {
            foreach t {d g s b} {
                if {[dict get $d geo pmos]} { incr nt([dict get $d $t]) } else { incr nb([dict get $d $t]) }
            }
            if {[dict get $d iso] && $hassup} { incr nb($sup) }
        }
        set order [lmap e [lsort -real -index 1 [lmap n $order {
            list $n [expr {$nt($n) + $nb($n) ? double($nt($n)) / ($nt($n) + $nb($n)) : 0.5}]
        }]] { lindex $e 0 }]
    }
    set ntr [llength $order]
    set chanh [expr {2*$P(chanm) + ($ntr - 1) * $P(pitch) + $P(track)}]
    # rows must be far enough apart for deep n-well to n-well spacing
    if {$anyiso && $chanh < $P(gapdnw)} { set chanh $P(gapdnw) }
    set chanh [g $chanh]
    # channel from y=0 (top of the bottom row) to y=chanh (bottom of the top row)
    set tracky [dict create]
    set i 0
    foreach n $order {
        dict set tracky $n [g [expr {$P(chanm) + $P(track)/2.0 + $i * $P(pitch)}]]
        incr i
    }
    # placement: bottom row left to right; top row left to right, each device (a matched
    # group: all its devices at once) slid right until none of its stubs meets a bottom-row
    # stub whose track lies above its own track (a group that finds no place within 40 um,
    # with its plain gaps or gaps widened alike by up to 5 um, is split: its devices slide one
    # by one, order kept)
    set placed {}
    set bot {}
    # row widths without sliding: the narrower row starts centred under/over the wider one
    foreach r {0 1} {
        set w($r) 0; set prev ""
        foreach d [lindex $rows $r] {
            lassign [dict get $d outer] ox0 oy0 ox1 oy1
            if {$prev ne ""} { set w($r) [expr {$w($r) + (([dict get $prev iso] || [dict get $d iso]) ? $P(gapdnw) : $P(gap))}] }
            set w($r) [expr {$w($r) + $ox1 - $ox0}]
            set prev $d
        }
    }
    set wmax [expr {max($w(0), $w(1))}]
    foreach r {0 1} {
        set x [g [expr {($wmax - $w($r)) / 2.0}]]; set prev ""
        set list [lindex $rows $r]
        set i 0
        # groups that found no place within a short slide: their devices slide one by one
        set solo {}
        while {$i < [llength $list]} {
            # a run: one device, or a matched group's consecutive devices, which slide as one
            # (their spacing stays the plain gap)
            set gk [dict get [lindex $list $i] grp]
            set j [expr {$i + 1}]
            if {$gk ne "" && $gk ni $solo} { while {$j < [llength $list] && [dict get [lindex $list $j] grp] eq $gk} { incr j } }
            set run [lrange $list $i [expr {$j - 1}]]
            set kmax [expr {[llength $run] > 1 ? 800 : 20000}]
            set first [lindex $run 0]
            lassign [dict get $first outer] ox0 oy0 ox1 oy1
            if {$prev ne ""} {
                set x [expr {$x + (([dict get $prev iso] || [dict get $first iso]) ? $P(gapdnw) : $P(gap))}]
            }
            set cxs [g [expr {$x - $ox0}]]
            # a group tries its plain spacing first, then wider ones (the same for all its gaps)
            foreach extra [expr {[llength $run] > 1 ? {0 0.5 1.0 1.5 2.0 2.5 3.0 4.0 5.0} : 0}] {
            set cx0 $cxs
            for {set k 0} {$k < $kmax} {incr k} {
                set clash 0; set out {}; set p $prev; set cx $cx0
                foreach d $run {
                    lassign [dict get $d outer] ox0 oy0 ox1 oy1
                    if {$d ne $first} {
                        set cx [g [expr {$xe + (([dict get $p iso] || [dict get $d iso]) ? $P(gapdnw) : $P(gap)) + $extra - $ox0}]]
                    }
                    dict set d row $r
                    dict set d cy [g [expr {$r == 0 ? -$oy1 : $chanh - $oy0}]]
                    set rel [relterms $d $hassup $sup]
                    if {$r == 1} {
                        foreach t $rel {
                            set X [expr {$cx + [lindex $t 1]}]; set ty [dict get $tracky [lindex $t 0]]
                            foreach b $bot {
                                if {abs($X - [lindex $b 0]) < 0.72 && [lindex $b 1] > $ty - 0.7} { set clash 1; break }
                            }
                            if {$clash} break
                        }
                        if {$clash} break
                    }
                    dict set d cx $cx
                    dict set d rel $rel
                    set xe [expr {$cx + $ox1}]
                    set p $d
                    lappend out $d
                }
                if {!$clash} break
                set cx0 [g [expr {$cx0 + 0.05}]]
            }
            if {!$clash} break
            }
            if {$clash && [llength $run] > 1} {
                lappend solo $gk
                if {$prev ne ""} {
                    set x [expr {$x - (([dict get $prev iso] || [dict get $first iso]) ? $P(gapdnw) : $P(gap))}]
                }
                continue
            }
            if {$clash} { error "layout::build: [dict get $first path]: no place in the top row clear of the bottom row's stubs" }
            set i $j
            foreach d $out {
                if {$r == 0} {
                    foreach t [dict get $d rel] { lappend bot [list [expr {[dict get $d cx] + [lindex $t 1]}] [dict get $tracky [lindex $t 0]]] }
                }
                lappend placed $d
            }
            set x $xe
            set prev $p
        }
    }
    set sites {}
    set stubs {}
    # draw devices, wells, terminals and stubs
    set done {}
    foreach d $placed {
        set geo [dict get $d geo]
        set r [dict get $d row]
        set cx [dict get $d cx]; set cy [dict get $d cy]
        magic::box [g $cx]um [g $cy]um [g $cx]um [g $cy]um
        magic::getcell [dict get $geo name] child 0 0
        if {[dict get $d iso]} {
            # deep n-well island: p-well hole in an n-well ring over the deep n-well edge
            lassign [dict get $geo ring] a b c e
            set h [list [expr {$cx+$a-$P(holem)}] [expr {$cy+$b-$P(holem)}] [expr {$cx+$c+$P(holem)}] [expr {$cy+$e+$P(holem)}]]
            lassign $h hx0 hy0 hx1 hy1
            set dn [list [expr {$hx0-$P(dnwenc)}] [expr {$hy0-$P(dnwenc)}] [expr {$hx1+$P(dnwenc)}] [expr {$hy1+$P(dnwenc)}]]
            lassign $dn dx0 dy0 dx1 dy1
            paint dnwell {*}$dn
            paint nwell [expr {$dx0-$P(nwover)}] [expr {$dy0-$P(nwover)}] [expr {$dx1+$P(nwover)}] [expr {$dy1+$P(nwover)}]
            box {*}$h; magic::erase nwell
            paint pwell {*}$h
            set bw [expr {$P(dnwenc) + $P(nwover)}]
            set tx [expr {$hx0 - $bw/2.0}]
            set ty [expr {$r == 0 ? $hy1 + $bw/2.0 : $hy0 - $bw/2.0}]
            sq nsubdiff $tx $ty 0.45
            sq nsubdiffcont $tx $ty 0.17
            sq locali $tx $ty 0.33
        }
        if {[dict exists $geo jog]} {
            # the unused gate contact on the far side: its met1 grown outward to met1.6 area
            foreach gp [dict get $geo [expr {$r == 0 ? "gbot" : "gtop"}]] {
                lassign $gp a b c e
                if {$r == 0} { set b [expr {$b - 0.11}]; set e [expr {$e + 0.03}] } else { set b [expr {$b - 0.03}]; set e [expr {$e + 0.11}] }
                paint metal1 [expr {$cx + $a - 0.06}] [expr {$cy + $b}] [expr {$cx + $c + 0.06}] [expr {$cy + $e}]
            }
        }
        if {[dict exists $geo passive]} {
            foreach p [dict get $geo paint] {
                lassign $p l a b c e
                paint $l [expr {$cx + $a}] [expr {$cy + $b}] [expr {$cx + $c}] [expr {$cy + $e}]
            }
        }
        set terms {}
        foreach t [dict get $d rel] {
            lassign $t n dx dy kind ox oy
            set x [g [expr {$cx + $dx}]]; set y [g [expr {$cy + $dy}]]
            lappend terms [list $n $x $y $kind]
            if {$kind eq "jog"} {
                # met1 from the contact (ox, oy) out to the via1 (0.26 high: met1.2 to the strips)
                # (it starts 0.05 behind the contact's centre: clear of a via1 pad left of it)
                set xo [expr {$cx + $ox}]
                if {$x > $xo} { set a [expr {$xo - 0.05}]; set c [expr {$x + 0.13}] } else { set a [expr {$x - 0.13}]; set c [expr {$xo + 0.05}] }
                paint metal1 $a [expr {$y - 0.13}] $c [expr {$y + 0.13}]
            }
            if {$kind eq "m3"} {
                # a met3 terminal: via2 on it, the met2 stub starts there
                sq via2 $x $y $P(v2)
                sq metal2 $x $y $P(m2pad2)
            } else {
                if {$kind in {ring ntap}} { sq mcon $x $y 0.17 }
                sq metal1 $x $y $P(m1pad)
                sq via1 $x $y $P(v1)
                sq metal2 $x $y $P(m2pad)
            }
            set ty [dict get $tracky $n]
            set yb [expr {min($y,$ty)}]; set yt [expr {max($y,$ty)}]
            paint metal2 [expr {$x-$P(stub)/2}] $yb [expr {$x+$P(stub)/2}] $yt
            sq metal2 $x $ty $P(m2pad2)
            sq via2 $x $ty $P(v2)
            dict lappend stubs $n $x
            lappend sites [list via1 $n $x $y [dict get $d path] $kind]
            lappend sites [list via2 $n $x $ty [dict get $d path] $kind]
        }
        # stubs of the same net closer than the via2 pads allow: join their pads on met2
        foreach t1 $terms {
            foreach t2 $terms {
                lassign $t1 n1 x1; lassign $t2 n2 x2
                if {$n1 eq $n2 && $x1 < $x2 && $x2 - $x1 < 0.62} {
                    set ty [dict get $tracky $n1]
                    paint metal2 [expr {$x1 - $P(m2pad2)/2}] [expr {$ty - $P(m2pad2)/2}] [expr {$x2 + $P(m2pad2)/2}] [expr {$ty + $P(m2pad2)/2}]
                }
            }
        }
        dict set d terms $terms
        lappend done $d
    }
    set placed $done
    # tracks
    foreach n $order {
        if {![dict exists $stubs $n]} continue
        set xs [lsort -real [dict get $stubs $n]]
        set ty [dict get $tracky $n]
        set x0 [expr {[lindex $xs 0] - 0.3}]; set x1 [expr {[lindex $xs end] + 0.3}]
        if {$x1 - $x0 < 1.0} { set x1 [expr {$x0 + 1.0}] }
        paint metal3 $x0 [expr {$ty - $P(track)/2}] $x1 [expr {$ty + $P(track)/2}]
        lappend sites [list track $n $x0 $ty $x1]
    }
    # ports: label on the met3 track, in port order
    set idx 0
    foreach p $ports {
        incr idx
        if {![dict exists $stubs $p]} { error "layout::build: port $p has no device terminal" }
        set xs [lsort -real [dict get $stubs $p]]
        set ty [dict get $tracky $p]
        set x [expr {[lindex $xs 0] - 0.3}]
        box $x [expr {$ty - $P(track)/2}] [expr {$x + 0.4}] [expr {$ty + $P(track)/2}]
        magic::label $p FreeSans 0.3 0 0 0 c metal3
        magic::port make $idx
        magic::port use [expr {$p eq $sup ? "power" : ($p eq $gnd ? "ground" : "signal")}]
        magic::port class inout
    }
    # internal nets of the cell's own level (no instance path in the name): a plain label on
    # their track, so that extracted netlists name them (benches set initial conditions there)
    foreach n $order {
        if {$n in $ports || ![dict exists $stubs $n] || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $n]} continue
        set xs [lsort -real [dict get $stubs $n]]
        set ty [dict get $tracky $n]
        set x [expr {[lindex $xs 0] - 0.3}]
        box $x [expr {$ty - $P(track)/2}] [expr {$x + 0.4}] [expr {$ty + $P(track)/2}]
        magic::label $n FreeSans 0.3 0 0 0 c metal3
    }
    # flatten into the final cell and save
    magic::select top cell
    magic::expand
    magic::flatten $cell
    magic::load $cell
    magic::cellname delete $bname
    magic::select top cell
    set here [pwd]
    cd [file dirname [file normalize $outmag]]
    magic::save [file rootname [file tail $outmag]]
    cd $here
    if {[dict get $opt -gds] ne ""} {
        magic::gds write [file normalize [dict get $opt -gds]]
    }
    if {[dict get $opt -sites] ne ""} {
        set fh [open [dict get $opt -sites] w]
        foreach s $sites { puts $fh $s }
        foreach d $placed { puts $fh [list dev [dict get $d path] [dict get $d model] [dict get $d cx] [dict get $d cy] [dict get $d terms]] }
        close $fh
    }
    return [list devices [llength $placed] tracks $ntr]
}
