# Drawing primitives shared by the xschem sheet generators (ota/draw.tcl, filter/draw.tcl,
# tuning/draw.tcl). Every file written starts with the xschem format line
#   v {xschem version=3.4.7 file_version=1.2}
# followed by the empty G K V S E blocks (a .sch) or the subcircuit K block (a .sym).
#
# Use:  source lib/xdraw.tcl; xdraw::folder <generator folder>; namespace import ::xdraw::*
#   then per sheet:  begin; text/ports/fet/mim/res/inst ...; write <cell>.sch
#
# Coordinates: xschem units, x to the right, y DOWN (negative y is higher on the sheet);
# device origins and pins sit on the 10-unit grid. Directions and label sides are one of
# l r u d (left right up down). Symbols and sheets are written into the folder given to
# xdraw::folder; project symbols are referenced relative to the project root
# (ota/ota.sym, tuning/tgate.sym), kit devices as sky130_fd_pr/<model>.sym.
# Style: every device pin gets a short wire stub ending in a lab_pin net label (nets connect
# by name), ports are ipin/opin/iopin symbols in a column, one title text per sheet.
#
# Procs (what each draws):
#   begin                       start a new sheet (clears lines, label counter, fet ends)
#   sheet ty title note py plist
#                               begin, plus the sheet head every generator draws: the title
#                               (size 0.8) at (0,ty), the note (0.35, layer 8) at (0,ty+60),
#                               the ports column at (0,py)
#   emit s                      append one raw line of the .sch
#   wire x1 y1 x2 y2 net        an N wire segment carrying lab=net
#   text s x y ?size? ?layer?   a T text (default 0.4, layer 4)
#   lab x y side net            a lab_pin net label at (x,y), its text to side
#   stub x y dir net ?len?      a wire of len (20) from (x,y) towards dir, labelled at its end
#   fet name model x y W L nets ?flip? ?nf?
#                               a kit MOSFET (model e.g. nfet_01v8), nets {D G S B}; the source
#                               is at the bottom for NMOS, at the top for PMOS; gate on the
#                               left (flip 1: mirrored, gate on the right); drain/source stubs
#                               50 up/down, body tied to the source by wires when it is the
#                               source net, else its own stub
#   mim name x y w mf top bot   a kit cap_mim_m3_1 of mf w x w um unit cells: c0 (top plate) up,
#                               c1 (bottom plate, m3) down
#   res name x y W L p m b      a kit res_high_po W x L um: P up, M down, body B to the left
#   ports x y plist             port symbols in a column from (x,y) down, 30 apart;
#                               plist {{ipin|opin|iopin net} ...}
#   inst symfile name x y conn ?stagger?
#                               an instance of a project symbol (path from the project root),
#                               conn a dict pin -> net (every pin must be connected); the pins
#                               are read from the .sym's B 5 boxes, each stubbed away from the
#                               body; stagger 1 gives the top pins lengths 20/40/60 so that
#                               neighbouring labels do not overlap
#   write file                  finish the sheet: join stacked fets (a bottom end to the next top
#                               end below it on the same net and x) and write <folder>/file
#   symheader                   the .sym header text (format line, subcircuit K block)
#   boxsym file title pins ?w?  a rectangular subcircuit symbol, pins {{name dir side} ...},
#                               side l r t b; the list order is the subckt port order
#   save file text              write text to <folder>/file (unchanged files are left alone,
#                               changed ones replaced by rename, never seen half written)

namespace eval xdraw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable version "v \{xschem version=3.4.7 file_version=1.2\}"
    variable dir ""
    variable lines {}
    variable n 0
    variable ends {}
    namespace export begin sheet emit wire text lab stub fet mim res ports inst write symheader boxsym save
}

# The folder the sheets and symbols are written into (the generator's own).
proc xdraw::folder {d} { variable dir $d }

proc xdraw::begin {} { variable lines {}; variable n 0; variable ends {} }
proc xdraw::sheet {ty title note py plist} {
    begin
    text $title 0 $ty 0.8
    text $note 0 [expr {$ty + 60}] 0.35 8
    ports 0 $py $plist
}
proc xdraw::emit {s} { variable lines; lappend lines $s }
proc xdraw::wire {x1 y1 x2 y2 net} { emit "N $x1 $y1 $x2 $y2 \{lab=$net\}" }
proc xdraw::text {s x y {size 0.4} {layer 4}} { emit "T \{$s\} $x $y 0 0 $size $size \{layer=$layer\}" }

proc xdraw::lab {x y side net} {
    variable n; incr n
    switch $side { l { set rf "0 0" } r { set rf "0 1" } u { set rf "1 0" } d { set rf "3 0" } }
    emit "C \{lab_pin.sym\} $x $y $rf \{name=l$n sig_type=std_logic lab=$net\}"
}

proc xdraw::stub {x y dir net {len 20}} {
    switch $dir {
        l { set x2 [expr {$x - $len}]; set y2 $y }
        r { set x2 [expr {$x + $len}]; set y2 $y }
        u { set x2 $x; set y2 [expr {$y - $len}] }
        d { set x2 $x; set y2 [expr {$y + $len}] }
    }
    wire $x $y $x2 $y2 $net
    lab $x2 $y2 [expr {$dir in {u d} ? "r" : $dir}] $net
}

proc xdraw::fet {name model x y W L nets {flip 0} {nf 1}} {
    variable ends
    lassign $nets d g s b
    set pmos [string match p* $model]
    set top [expr {$pmos ? $s : $d}]; set bot [expr {$pmos ? $d : $s}]
    set sx [expr {$flip ? -1 : 1}]
    set attrs "name=$name\nL=$L\nW=$W\nnf=$nf\nmult=1\n"
    append attrs "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    append attrs "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    append attrs "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    append attrs "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    append attrs "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    append attrs "sa=0 sb=0 sd=0\nmodel=$model\nspiceprefix=X\n"
    emit "C \{sky130_fd_pr/$model.sym\} $x $y 0 $flip \{$attrs\}"
    set px [expr {$x + 20 * $sx}]
    set side [expr {$flip ? "l" : "r"}]
    # drain/source: vertical stub, label text beside it (away from the gate)
    wire $px [expr {$y - 30}] $px [expr {$y - 50}] $top; lab $px [expr {$y - 50}] $side $top
    wire $px [expr {$y + 30}] $px [expr {$y + 50}] $bot; lab $px [expr {$y + 50}] $side $bot
    lappend ends [list top $px [expr {$y - 50}] $top] [list bot $px [expr {$y + 50}] $bot]
    stub [expr {$x - 20 * $sx}] $y [expr {$flip ? "r" : "l"}] $g
    # body: drawn to the source when tied to it, else its own label
    set src [expr {$pmos ? $top : $bot}]
    if {$b eq $src} {
        set bx [expr {$x + 27 * $sx}]
        set sy [expr {$pmos ? $y - 50 : $y + 50}]
        wire $px $y $bx $y $b; wire $bx $y $bx $sy $b; wire $bx $sy $px $sy $b
    } else {
        stub $px $y $side $b 30
    }
}

proc xdraw::mim {name x y w mf top bot} {
    emit "C \{sky130_fd_pr/cap_mim_m3_1.sym\} $x $y 0 0 \{name=$name model=cap_mim_m3_1 W=$w L=$w MF=$mf spiceprefix=X\}"
    stub $x [expr {$y - 30}] u $top
    stub $x [expr {$y + 30}] d $bot
}

# A width the kit has as a fixed-width device (0.35 0.69 1.41 2.85 5.73 um) is drawn as that
# device (res_high_po_0p35 ...), the one Magic extracts, so LVS compares like with like and
# the simulation uses that device's own model; other widths use the generic res_high_po.
proc xdraw::res {name x y W L p m b} {
    set fixed [dict create 0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73]
    if {[dict exists $fixed $W]} {
        set mdl res_high_po_[dict get $fixed $W]
        emit "C \{sky130_fd_pr/$mdl.sym\} $x $y 0 0 \{name=$name L=$L model=$mdl spiceprefix=X mult=1\}"
    } else {
        emit "C \{sky130_fd_pr/res_high_po.sym\} $x $y 0 0 \{name=$name W=$W L=$L model=res_high_po spiceprefix=X mult=1\}"
    }
    stub $x [expr {$y - 30}] u $p
    stub $x [expr {$y + 30}] d $m
    stub [expr {$x - 20}] $y l $b
}

proc xdraw::ports {x y plist} {
    variable n
    foreach p $plist {
        lassign $p type net
        incr n
        set px [expr {$type eq "ipin" ? $x : $x - 60}]
        emit "C \{$type.sym\} $px $y 0 0 \{name=p$n lab=$net\}"
        incr y 30
    }
}

proc xdraw::inst {symfile name x y conn {stagger 0}} {
    variable root
    emit "C \{$symfile\} $x $y 0 0 \{name=$name\}"
    set fh [open [file join $root $symfile]]; set txt [read $fh]; close $fh
    set pins {}
    foreach line [split $txt \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 pin]} {
            lappend pins [list $pin [expr {round(($x1 + $x2) / 2.0)}] [expr {round(($y1 + $y2) / 2.0)}]]
        }
    }
    set xs [lmap p $pins {lindex $p 1}]; set ys [lmap p $pins {lindex $p 2}]
    set minx [tcl::mathfunc::min {*}$xs]; set maxx [tcl::mathfunc::max {*}$xs]
    set miny [tcl::mathfunc::min {*}$ys]
    foreach p $pins {
        lassign $p pin px py
        # stub direction: away from the symbol body
        if {$px == $minx} { set d l } elseif {$px == $maxx} { set d r } elseif {$py == $miny} { set d u } else { set d d }
        if {![dict exists $conn $pin]} { error "xdraw::inst $name: pin $pin of $symfile not connected" }
        set len [expr {$stagger && $d eq "u" ? 20 + 20 * (($px / 20 + 1) % 3) : 20}]
        stub [expr {$x + $px}] [expr {$y + $py}] $d [dict get $conn $pin] $len
    }
}

proc xdraw::write {file} {
    variable lines; variable ends; variable version
    # stacked devices: draw the wire from a drain/source to the one just below on the same net
    foreach e $ends {
        lassign $e k x y net
        if {$k ne "bot"} continue
        set best ""
        foreach f $ends {
            lassign $f k2 x2 y2 net2
            if {$k2 eq "top" && $x2 == $x && $y2 > $y && $net2 eq $net && ($best eq "" || $y2 < $best)} { set best $y2 }
        }
        if {$best ne ""} { wire $x $y $x $best $net }
    }
    set out "$version\nG \{\}\nK \{\}\nV \{\}\nS \{\}\nE \{\}\n"
    foreach l $lines { append out $l \n }
    save $file $out
}

proc xdraw::symheader {} {
    variable version
    return "$version\nG \{\}\nK \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}\nV \{\}\nS \{\}\nE \{\}\n"
}

proc xdraw::boxsym {file title pins {w 160}} {
    set side [dict create l {} r {} t {} b {}]
    foreach p $pins { lassign $p nm d s; dict lappend side $s [list $nm $d] }
    set nl [llength [dict get $side l]]; set nr [llength [dict get $side r]]
    set h [expr {40 * max($nl, $nr, 1) + 20}]
    set hw [expr {$w / 2}]; set hh [expr {$h / 2}]
    set out [symheader]
    set body "L 4 -$hw -$hh $hw -$hh \{\}\nL 4 $hw -$hh $hw $hh \{\}\nL 4 $hw $hh -$hw $hh \{\}\nL 4 -$hw $hh -$hw -$hh \{\}\n"
    set pb ""; set ptxt ""; set pinbox {}
    foreach s {l r t b} {
        set list [dict get $side $s]; set k [llength $list]
        set i 0
        foreach p $list {
            lassign $p nm d
            switch $s {
                l { set px [expr {-$hw - 20}]; set py [expr {-$hh + 40 * $i + 30}]
                    append body "L 4 $px $py -$hw $py \{\}\n"
                    append ptxt "T \{$nm\} [expr {-$hw + 5}] [expr {$py - 6}] 0 0 0.2 0.2 \{\}\n" }
                r { set px [expr {$hw + 20}]; set py [expr {-$hh + 40 * $i + 30}]
                    append body "L 4 $hw $py $px $py \{\}\n"
                    append ptxt "T \{$nm\} [expr {$hw - 5}] [expr {$py - 6}] 0 1 0.2 0.2 \{\}\n" }
                t { set px [expr {-$hw + ($i + 1) * $w / ($k + 1)}]; set py [expr {-$hh - 20}]
                    set px [expr {int(round($px / 10.0) * 10)}]
                    append body "L 4 $px $py $px -$hh \{\}\n"
                    append ptxt "T \{$nm\} [expr {$px - 5}] [expr {-$hh + 5}] 0 0 0.2 0.2 \{\}\n" }
                b { set px [expr {-$hw + ($i + 1) * $w / ($k + 1)}]; set py [expr {$hh + 20}]
                    set px [expr {int(round($px / 10.0) * 10)}]
                    append body "L 4 $px $hh $px $py \{\}\n"
                    append ptxt "T \{$nm\} [expr {$px - 5}] [expr {$hh - 20}] 0 0 0.2 0.2 \{\}\n" }
            }
            dict set pinbox $nm [list $px $py $d]
            incr i
        }
    }
    # pin boxes in the given order (this is the subckt port order)
    foreach p $pins {
        lassign [dict get $pinbox [lindex $p 0]] px py d
        append pb "B 5 [expr {$px - 2.5}] [expr {$py - 2.5}] [expr {$px + 2.5}] [expr {$py + 2.5}] \{name=[lindex $p 0] dir=$d\}\n"
    }
    append out $body $pb $ptxt
    append out "T \{$title\} 0 -8 0 0 0.3 0.3 \{hcenter=true\}\n"
    append out "T \{@name\} $hw [expr {$hh + 5}] 0 1 0.2 0.2 \{\}\n"
    save $file $out
}

proc xdraw::save {file text} {
    variable dir
    set path [file join $dir $file]
    set what "[file tail $dir]/$file"
    if {[file exists $path]} {
        set fh [open $path]; set old [read $fh]; close $fh
        if {$old eq $text} { puts "unchanged $what"; return }
    }
    set tmp $path.tmp[pid]
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $path
    puts "wrote $what"
}
