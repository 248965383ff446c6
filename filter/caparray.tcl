# The filter's capacitor array: one flat Magic cell of cap_mim_m3_1 unit capacitors,
# common-centroid, with a ring of dummy units, and the xschem sheet of the same cell for LVS.
#   tclsh filter/caparray.tcl ?-mag F? ?-dir D? ?-signoff 0|1?
#     -mag      the .mag written (default filter/caparray.mag; its cell name is its file name)
#     -dir      generated output: GDS, sign-off reports, caparray.txt (default run/filter/layout)
#     -signoff  1 (default): Magic drc(full), KLayout sky130A_mr.drc, netgen LVS, PEX netlist
#               (run/filter/pex/caparray.spice); exit 1 if any of them fails
# Writes caparray.sch (xschem, lib/xdraw.tcl primitives) beside the .mag (filter/caparray.sch
# for the committed cell) and <dir>/caparray.txt.
#
# Unit counts: run/filter/hand/hand.res (gmc.<C>_units, written by `make hand`); the
# capacitor list (name, top-plate net, bottom-plate net) is filter/filter.sch's.
#
# Placement (cap::plan, cap::pack). Interior R x C sites, R and C picked for a small, squarish
# box. Sites come in point-symmetric pairs (i,j) <-> (R-1-i, C-1-j); every capacitor gets whole
# pairs, so its centroid is exactly the array centre (the centre site, R and C odd, goes to the
# capacitor with an odd count; spare sites are dummies). The pairs are grouped by column
# (centre column, then mirrored column pairs outwards) and the capacitors filled into the
# groups net by net, in the net order that gives the narrowest array, so that a column holds
# units of at most two top-plate nets; inside a group the pairs are taken from the centre row
# outwards, C2 and C4 (bottom plate n3) first, the others interleaved by weight. This is
# coarser than a site-by-site interleave: a first version that interleaved all capacitors over
# all sites by distance from the centre needed five tracks per channel with met5 stubs crossing
# them, and its extraction showed 50-230 fF between signal nets (C4 is 128 fF); this one
# measures 0.4-10 fF between signal nets apart from the n3 pairs (see the report).
#
# Geometry of a unit (um, from the capm corner): capm 2.68 x 2.68; contact (mimcc) 0.2 inside;
# met3 bottom plate 0.2 outside; met4 patch on the contact with an arm up to a via4 in the gap
# above the cap (on the left of the unit for stubs going left, on the right for stubs going
# right). Bottom plates: met3 rails in the gaps between rows, one rail per gap, alternating vss
# (even gaps) and n3 (odd gaps, only where used), each >= 1.34 um (capm.11) from the capm of
# the rows beside it; a unit's plate has a met3 tab to the rail of its bottom net. vss rails
# meet a met3 spine on the left, n3 rails one on the right (combs, no crossing on met3); each
# spine has via3s onto a met4 strip. Top plates: per column one net's stubs (met5) go left and
# the other's right, each onto a vertical met4 track of its net in the channel beside the
# column (mirror columns are flipped so the column positions stay symmetric); no stub crosses a
# track of another net. Every track has a vss met4 shield on each side (via3 onto the vss
# rails). Tracks of n1 out nL2 run up to met5 buses above the array, n3 nL4 down to buses below
# it, vss (spare dummies) to the vss met5 strip on the top dummy row; neighbouring buses have a
# vss met5 shield between them. The dummy rows' via4s sit on vss met5 strips; the dummy
# columns have stubs outward to vss tracks that join both strips. Pins n1 out nL2 n3 nL4 on
# their met5 buses, vss on the top strip.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root lib signoff.tcl]
source [file join $root lib xdraw.tcl]

namespace eval cap {
    variable root $::root
    variable W 2.68
    # capacitors of filter/filter.sch: name top bottom
    variable caps {C1 n1 vss C2 n1 n3 C3 n3 vss C4 out n3 C5 out vss CL2 nL2 vss CL4 nL4 vss}
    # row pitch: 2.68 cap + 2 x 1.34 (capm.11) + 0.4 rail
    variable py 5.76
        variable topnets {n1 out nL2}
    variable botnets {n3 nL4}
}


# Unit counts from the hand analysis.
proc cap::units {} {
    variable root; variable caps
    set f [file join $env::run filter hand hand.res]
    if {![file exists $f]} { error "caparray: $f missing (run `make hand`)" }
    set u [dict create]
    set fh [open $f]
    while {[gets $fh line] >= 0} {
        if {[regexp {^\S+\s+gmc\.(C\w+)_units\s+(\d+)\s*$} $line -> c n]} { dict set u $c $n }
    }
    close $fh
    set out [dict create]
    foreach {c t b} $caps {
        if {![dict exists $u $c]} { error "caparray: no gmc.${c}_units in $f" }
        dict set out $c [dict get $u $c]
    }
    return $out
}

# Choose the interior grid and assign sites. Returns dict R C grid (list of rows of names,
# row 0 at the bottom; "D" = spare dummy) spare.
proc cap::plan {units} {
    variable py
    set N 0; dict for {c n} $units { incr N $n }
    set cands {}
    for {set C 3} {$C <= 60} {incr C} {
        set R [expr {($N + $C - 1) / $C}]
        if {$R < 3} continue
        set spare [expr {$R * $C - $N}]
        set w [expr {$C * 6.2 + 14.0}]
        set h [expr {($R + 2) * $py + 18.0}]
        lappend cands [list [expr {$w * $h * (1 + 0.2 * max($w,$h) / min($w,$h))}] $R $C $spare]
    }
    foreach cand [lsort -real -index 0 $cands] {
        lassign $cand - R C spare
        set grid [pack $R $C $units $spare]
        if {$grid ne ""} { return [dict create R $R C $C grid $grid spare $spare] }
    }
    error "caparray: no grid gives exact centroids with at most two nets per column"
}

# Net of a unit name (top plate): the capacitors', D (spare dummy) -> vss.
proc cap::topnet {nm} {
    variable caps
    foreach {c t b} $caps { if {$c eq $nm} { return $t } }
    return vss
}

# Orientation of the interior columns: colsets = per column the sorted nets of its units.
# Each column sends one net's stubs left (L) and the other's right (R); mirror columns
# (j, C-1-j) are flipped so the channel widths are symmetric. Channel j lies left of
# interior column j (j = 0..C; channel C is right of the last one). Returns dict
# lr {{L R} ..} tracks {{nets} ..} width {..}, or "" when a column has more than 2 nets.
proc cap::orient {colsets} {
    set C [llength $colsets]
    set lr [lrepeat $C {"" ""}]
    for {set j 0} {$j <= $C - 1 - $j} {incr j} {
        set S [lindex $colsets $j]
        if {[llength $S] > 2} { return "" }
        set prevR [expr {$j ? [lindex $lr $j-1 1] : ""}]
        if {[llength $S] == 1} {
            set L [lindex $S 0]; set Rn ""
        } elseif {[lindex $S 1] eq $prevR} {
            set L [lindex $S 1]; set Rn [lindex $S 0]
        } else {
            set L [lindex $S 0]; set Rn [lindex $S 1]
        }
        lset lr $j [list $L $Rn]
        set m [expr {$C - 1 - $j}]
        if {$m != $j} { lset lr $m [list $Rn $L] } elseif {[llength $S] == 1} { lset lr $j [list $L ""] }
    }
    set tracks {}; set width {}
    for {set j 0} {$j <= $C} {incr j} {
        set t {}
        if {$j > 0 && [lindex $lr $j-1 1] ne ""} { lappend t [lindex $lr $j-1 1] }
        if {$j < $C && [lindex $lr $j 0] ne "" && [lindex $lr $j 0] ni $t} { lappend t [lindex $lr $j 0] }
        lappend tracks $t
        lappend width [expr {[llength $t] > 1 ? 8.8 : [llength $t] ? 5.6 : 4.8}]
    }
    set w {}
    for {set j 0} {$j <= $C} {incr j} { lappend w [expr {max([lindex $width $j], [lindex $width [expr {$C - $j}]])}] }
    return [dict create lr $lr tracks $tracks width $w]
}

# Point-symmetric pairs of sites (i,j) <-> (R-1-i, C-1-j) grouped by column: group 0 the
# centre column (C odd) or the two centre columns, then the column pairs outwards. The
# capacitors are filled into the groups in sequence, per net (so a column holds one or two
# nets and its stubs never cross a track of another net), trying every net order; the
# order with the narrowest array wins. In a group, pairs are taken nearest the centre row
# first, the capacitors with their bottom plate on n3 (C2 C4) first (they end up in a band of
# centre rows: only the met3 rails of that band carry n3), the others interleaved by weight.
proc cap::pack {R C units spare} {
    variable caps
    set left [dict merge $units [dict create D $spare]]
    set ic [expr {($R - 1) / 2.0}]; set jc [expr {($C - 1) / 2.0}]
    set grid [lrepeat $R [lrepeat $C ""]]
    # centre site (R and C odd) to the odd capacitor; every other count must be even
    set centre ""
    if {$R % 2 && $C % 2} {
        foreach {c n} $left { if {$n % 2} { set centre $c; dict incr left $c -1; break } }
        if {$centre eq ""} { return "" }
        lset grid [expr {int($ic)}] [expr {int($jc)}] $centre
    }
    foreach {c n} $left { if {$n % 2} { return "" } }
    # groups of pairs
    set groups {}
    for {set d 0} {$d <= $C / 2} {incr d} {
        set j [expr {$C % 2 ? int($jc) - $d : $C / 2 - 1 - $d}]
        if {$j < 0} break
        set mj [expr {$C - 1 - $j}]
        set g {}
        for {set i 0} {$i < $R} {incr i} {
            set mi [expr {$R - 1 - $i}]
            if {$j == $mj && $i >= $mi} continue
            lappend g [list [expr {abs($i - $ic)}] $i $j $mi $mj]
        }
        lappend groups [lsort -real -index 0 [lsort -integer -index 1 $g]]
    }
    # nets and their capacitors (n3-bottom capacitors first)
    set bynet [dict create]
    foreach {c t b} $caps { if {$b eq "n3" && [dict get $left $c]} { dict lappend bynet $t $c } }
    foreach {c t b} $caps { if {$b ne "n3" && [dict get $left $c]} { dict lappend bynet $t $c } }
    if {[dict get $left D]} { dict lappend bynet vss D }
    set best ""
    foreach perm [perms [dict keys $bynet]] {
        # sequence fill: per group a list of {cap pairs}
        set seq {}
        foreach n $perm { foreach c [dict get $bynet $n] { lappend seq [list $c [expr {[dict get $left $c] / 2}]] } }
        set fill {}; set k 0
        foreach g $groups {
            set cap [llength $g]; set gl {}
            while {$cap > 0 && $k < [llength $seq]} {
                lassign [lindex $seq $k] c q
                set take [expr {min($q, $cap)}]
                lappend gl [list $c $take]; incr cap -$take
                if {$take == $q} { incr k } else { lset seq $k 1 [expr {$q - $take}] }
            }
            lappend fill $gl
        }
        # nets per interior column
        set colsets [lrepeat $C {}]
        foreach g $groups gl $fill {
            set ns [lsort -unique [lmap x $gl {topnet [lindex $x 0]}]]
            foreach col [lsort -unique [lmap p $g {lindex $p 2}] ] mcol [lsort -unique [lmap p $g {lindex $p 4}]] {
                lset colsets $col $ns; lset colsets $mcol $ns
            }
        }
        if {$centre ne ""} {
            set cj [expr {int($jc)}]
            lset colsets $cj [lsort -unique [concat [lindex $colsets $cj] [topnet $centre]]]
        }
        set o [orient $colsets]
        if {$o eq ""} continue
        set w 0; foreach x [dict get $o width] { set w [expr {$w + $x}] }
        if {$best eq "" || $w < [lindex $best 0] - 1e-9} { set best [list $w $fill] }
    }
    if {$best eq ""} { return "" }
    foreach g $groups gl [lindex $best 1] {
        set total [dict create]; foreach x $gl { dict incr total [lindex $x 0] [lindex $x 1] }
        set need $total
        set nbot [lmap {c t b} $caps {expr {$b eq "n3" && [dict exists $need $c] ? $c : [continue]}}]
        foreach p $g {
            set nb [lmap c $nbot {expr {[dict get $need $c] ? $c : [continue]}}]
            set cands [expr {[llength $nb] ? $nb : [dict keys $need]}]
            set pick ""; set f -1
            foreach c $cands {
                set t [dict get $total $c]
                if {[dict get $need $c] == 0} continue
                set ff [expr {double([dict get $need $c]) / $t}]
                if {$ff > $f + 1e-12} { set pick $c; set f $ff }
            }
            if {$pick eq ""} { error "caparray: pack: more pairs than units" }
            lassign $p - i j mi mj
            lset grid $i $j $pick; lset grid $mi $mj $pick
            dict incr need $pick -1
        }
    }
    foreach row $grid { if {"" in $row} { error "caparray: unassigned site" } }
    return $grid
}

proc cap::perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l {
        foreach p [perms [lsearch -all -inline -exact -not $l $x]] { lappend out [concat [list $x] $p] }
    }
    return $out
}

# Geometry: returns dict ops {{layer x1 y1 x2 y2} ..} labels {{net x1 y1 x2 y2} ..}
# units {{name row col x y} ..} tracks {{net col x1 y1 x2 y2} ..} k px bbox
proc cap::geometry {plan} {
    variable caps; variable py; variable topnets; variable botnets
    set R [dict get $plan R]; set C [dict get $plan C]; set grid [dict get $plan grid]
    set nets [dict create D {vss vss}]
    foreach {c t b} $caps { dict set nets $c [list $t $b] }
    # full grid incl. ring: rows 0..R+1, cols 0..C+1
    set NR [expr {$R + 2}]; set NC [expr {$C + 2}]
    set name {}
    for {set r 0} {$r < $NR} {incr r} {
        set row {}
        for {set c 0} {$c < $NC} {incr c} {
            if {$r == 0 || $r == $NR - 1 || $c == 0 || $c == $NC - 1} { lappend row R } else { lappend row [lindex $grid $r-1 $c-1] }
        }
        lappend name $row
    }
    dict set nets R {vss vss}
    # nets per interior column, orientation, channel tracks and widths (cap::orient)
    set colsets {}
    for {set c 1} {$c <= $C} {incr c} {
        set ns {}
        for {set r 1} {$r <= $R} {incr r} { lappend ns [topnet [lindex $name $r $c]] }
        lappend colsets [lsort -unique $ns]
    }
    set o [orient $colsets]
    if {$o eq ""} { error "caparray: a column holds more than two nets" }
    set lr [dict get $o lr]; set chtracks [dict get $o tracks]
    set k [tcl::mathfunc::max {*}[lmap t $chtracks {llength $t}]]
    set X {0.0}
    foreach w [dict get $o width] { lappend X [expr {[lindex $X end] + $w}] }
    set px [expr {([lindex $X end] - [lindex $X 0]) / ($C + 1)}]
    # track centres: channel j lies between full-grid columns j and j+1
    set tcx [dict create]
    for {set j 0} {$j <= $C} {incr j} {
        set t [lindex $chtracks $j]; set xa [lindex $X $j]
        set rn [expr {$j > 0 ? [lindex $lr $j-1 1] : ""}]
        # (um from the left column's capm edge) two tracks at 4.1 and 7.3 (met5 stubs from both
        # sides 1.6 apart, via4 0.42 from the units' via4, a vss shield on each side), one at 4.1
        if {[llength $t] == 2} {
            dict set tcx [list $j [lindex $t 0]] [expr {$xa + 4.1}]
            dict set tcx [list $j [lindex $t 1]] [expr {$xa + 7.3}]
        } elseif {[llength $t] == 1} {
            dict set tcx [list $j [lindex $t 0]] [expr {$xa + 4.1}]
        }
    }
    set Y {}
    for {set r 0} {$r < $NR} {incr r} { lappend Y [expr {$r * $py}] }
    set X0 [lindex $X 0]; set XR [lindex $X end]; set YB [lindex $Y 0]; set YT [lindex $Y end]
    set ops {}
    set op {{layer x1 y1 x2 y2} { upvar ops ops; lappend ops [list $layer $x1 $y1 $x2 $y2] }}
    set units {}
    # metal5 y of the stub / strip of row r, and of the via4 on it
    set s5 {{y} { list [expr {$y + 2.69}] [expr {$y + 4.29}] }}
    set v4y {{y} { list [expr {$y + 2.9}] [expr {$y + 4.08}] }}
    # buses: top nets above the top strip, bottom nets below the bottom strip
    set busy [dict create]
    set i 0
    foreach n $topnets { dict set busy $n [expr {$YT + 4.29 + 1.6 + 6.4 * $i + 0.8}]; incr i }
    set i 0
    foreach n $botnets { dict set busy $n [expr {$YB + 2.69 - 1.6 - 6.4 * $i - 0.8}]; incr i }
    dict set busy vss [expr {$YT + 3.49}]
    # rails: gap g is below row g (g = 0..NR); even gaps vss, odd gaps n3
    set railused [dict create]
    set rail {{g} { upvar Y Y py py; set y [expr {$g * $py}]; list [expr {$y - 1.74}] [expr {$y - 1.34}] }}
    set trackvias [dict create]
    for {set r 0} {$r < $NR} {incr r} {
        for {set c 0} {$c < $NC} {incr c} {
            set x [lindex $X $c]; set y [lindex $Y $r]
            set nm [lindex $name $r $c]
            lassign [dict get $nets $nm] top bot
            lappend units [list $nm $r $c $x $y]
            apply $op metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 2.88}] [expr {$y + 2.88}]
            apply $op mimcap $x $y [expr {$x + 2.68}] [expr {$y + 2.68}]
            apply $op mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 2.48}] [expr {$y + 2.48}]
            apply $op metal4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + 2.485}] [expr {$y + 2.485}]
            # stub direction: left (via4 on the left of the arm) or right
            set dir l
            if {$c == $NC - 1} { set dir r } elseif {$c > 0 && $c < $NC - 1 && $top ne [lindex $lr $c-1 0]} { set dir r }
            set vx [expr {$dir eq "l" ? $x + 0.2 : $x + 1.3}]
            apply $op metal4 $vx [expr {$y + 2.485}] [expr {$vx + 1.18}] [expr {$y + 2.9}]
            apply $op via4 $vx {*}[lindex [apply $v4y $y] 0] [expr {$vx + 1.18}] [lindex [apply $v4y $y] 1]
            # bottom plate tab to the rail of its net (gap r below, r+1 above)
            set g [expr {($r % 2 == 0) == ($bot eq "vss") ? $r : $r + 1}]
            dict set railused $g 1
            lassign [apply $rail $g] ry0 ry1
            if {$g == $r} {
                apply $op metal3 [expr {$x + 0.6}] [expr {$ry0 + 0.1}] [expr {$x + 2.08}] [expr {$y - 0.1}]
            } else {
                apply $op metal3 [expr {$x + 0.6}] [expr {$y + 2.78}] [expr {$x + 2.08}] [expr {$ry1 - 0.1}]
            }
            # top plate: dummy rows sit on the strips (drawn below); others get a stub
            if {$r == 0 || $r == $NR - 1} continue
            lassign [apply $s5 $y] m0 m1
            if {$c == 0} {
                set tc [expr {$X0 - 1.7}]
            } elseif {$c == $NC - 1} {
                set tc [expr {$XR + 3.5}]
            } else {
                set ch [expr {$dir eq "l" ? $c - 1 : $c}]
                set tc [dict get $tcx [list $ch $top]]
                dict lappend trackvias [list $ch $top] $y
            }
            if {$dir eq "l"} {
                apply $op metal5 [expr {$tc - 0.8}] $m0 [expr {$x + 1.5}] $m1
            } else {
                apply $op metal5 [expr {$x + 1.18}] $m0 [expr {$tc + 0.8}] $m1
            }
            apply $op via4 [expr {$tc - 0.59}] {*}[lindex [apply $v4y $y] 0] [expr {$tc + 0.59}] [lindex [apply $v4y $y] 1]
        }
    }
    # interior channel tracks (met4) with their bus via4
    set tracks {}
    foreach key [lsort -dictionary [dict keys $tcx]] {
        lassign $key c n
        set tc [dict get $tcx $key]
        set ys [lmap y [dict get $trackvias $key] {expr {$y + 3.49}}]
        lappend ys [dict get $busy $n]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]; set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
        # a 0.4 um track (little area under crossing met5), 1.2 um pads at its via4s
        apply $op metal4 [expr {$tc - 0.2}] $y0 [expr {$tc + 0.2}] $y1
        foreach yv $ys { apply $op metal4 [expr {$tc - 0.6}] [expr {$yv - 0.6}] [expr {$tc + 0.6}] [expr {$yv + 0.6}] }
        lappend tracks [list $n $c [expr {$tc - 0.6}] $y0 [expr {$tc + 0.6}] $y1]
        set b [dict get $busy $n]
        apply $op via4 [expr {$tc - 0.59}] [expr {$b - 0.59}] [expr {$tc + 0.59}] [expr {$b + 0.59}]
    }
    set tracks [lsort -real -index 2 $tracks]
    # vss shields (met4, 0.4 um, 0.3 um from the track's pads) on both sides of every track,
    # over its length, with a via3 onto every vss rail they cross: a track couples to the
    # shields, not to the other nets' top plates in the columns beside it
    set shields {}
    foreach t $tracks {
        lassign $t n c a y0 b y1
        foreach sx [list [expr {$a - 0.5}] [expr {$b + 0.5}]] {
            apply $op metal4 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $y1
            lappend shields [list $sx $y0 $y1]
        }
    }
    # vss strips on the dummy rows, the outer vss tracks joining them
    set xl [expr {$X0 - 2.5}]; set xr [expr {$XR + 4.3}]
    foreach y [list $YB $YT] {
        apply $op metal5 $xl {*}[lindex [apply $s5 $y] 0] $xr [lindex [apply $s5 $y] 1]
        foreach tc [list [expr {$X0 - 1.7}] [expr {$XR + 3.5}]] {
            apply $op via4 [expr {$tc - 0.59}] {*}[lindex [apply $v4y $y] 0] [expr {$tc + 0.59}] [lindex [apply $v4y $y] 1]
        }
    }
    # rails, spines and their via3s
    set gmax $NR
    set vg {}; set ng {}
    dict for {g -} $railused { if {$g % 2} { lappend ng $g } else { lappend vg $g } }
    set vg [lsort -integer $vg]; set ng [lsort -integer $ng]
    foreach g $vg {
        lassign [apply $rail $g] ry0 ry1
        apply $op metal3 [expr {$X0 - 2.3}] $ry0 [expr {$XR + 4.05}] $ry1
        apply $op via3 [expr {$X0 - 2.2}] [expr {$ry0 + 0.04}] [expr {$X0 - 1.88}] [expr {$ry0 + 0.36}]
        foreach sh $shields {
            lassign $sh sx s0 s1
            if {$ry0 > $s0 + 0.1 && $ry1 < $s1 - 0.1} { apply $op via3 [expr {$sx - 0.16}] [expr {$ry0 + 0.04}] [expr {$sx + 0.16}] [expr {$ry0 + 0.36}] }
        }
    }
    lassign [apply $rail [lindex $vg 0]] sy0; lassign [apply $rail [lindex $vg end]] - sy1
    apply $op metal3 [expr {$X0 - 2.3}] $sy0 [expr {$X0 - 1.4}] $sy1
    # left vss track: spine via3s and both strips
    set ty0 [expr {min($sy0, $YB + 2.69)}]; set ty1 [expr {max($sy1, $YT + 4.29)}]
    apply $op metal4 [expr {$X0 - 2.3}] $ty0 [expr {$X0 - 1.1}] $ty1
    apply $op metal4 [expr {$XR + 2.9}] [expr {$YB + 2.8}] [expr {$XR + 4.1}] [expr {$YT + 4.18}]
    if {[llength $ng]} {
        foreach g $ng {
            lassign [apply $rail $g] ry0 ry1
            apply $op metal3 [expr {$X0 - 0.95}] $ry0 [expr {$XR + 5.4}] $ry1
            apply $op via3 [expr {$XR + 4.6}] [expr {$ry0 + 0.04}] [expr {$XR + 4.92}] [expr {$ry0 + 0.36}]
        }
        lassign [apply $rail [lindex $ng 0]] ny0; lassign [apply $rail [lindex $ng end]] - ny1
        apply $op metal3 [expr {$XR + 4.5}] $ny0 [expr {$XR + 5.4}] $ny1
        set b [dict get $busy n3]
        apply $op metal4 [expr {$XR + 4.5}] [expr {$b - 0.6}] [expr {$XR + 5.7}] $ny1
        apply $op via4 [expr {$XR + 4.51}] [expr {$b - 0.59}] [expr {$XR + 5.69}] [expr {$b + 0.59}]
    }
    # buses: each spans its own tracks only (n3 also its spine strip); a vss met5 shield
    # between neighbouring buses (met5 sidewall coupling is ~0.07 fF/um at 1.6 um), tied by
    # via4 to the left vss track
    set labels {}
    set span [dict create]
    foreach t $tracks { lassign $t n - a - b; if {$n eq "vss"} continue
        if {[dict exists $span $n]} { lassign [dict get $span $n] a0 b0; set a [expr {min($a,$a0)}]; set b [expr {max($b,$b0)}] }
        dict set span $n [list $a $b] }
    if {[dict exists $span n3]} { dict set span n3 [list [lindex [dict get $span n3] 0] [expr {$XR + 5.7}]] }
    set shy {}
    foreach set [list $topnets $botnets] sgn {1 -1} {
        set i 0
        foreach n $set {
            set b [dict get $busy $n]
            if {![dict exists $span $n]} { error "caparray: net $n has no track" }
            lassign [dict get $span $n] a0 b0
            set a0 [expr {$a0 - 0.2}]; set b0 [expr {$b0 + 0.2}]
            apply $op metal5 $a0 [expr {$b - 0.8}] $b0 [expr {$b + 0.8}]
            lappend labels [list $n $a0 [expr {$b - 0.8}] [expr {$a0 + 1.6}] [expr {$b + 0.8}]]
            if {[incr i] < [llength $set]} {
                set sc [expr {$b + $sgn * 3.2}]
                apply $op metal5 $xl [expr {$sc - 0.8}] $xr [expr {$sc + 0.8}]
                apply $op via4 [expr {$X0 - 2.29}] [expr {$sc - 0.59}] [expr {$X0 - 1.11}] [expr {$sc + 0.59}]
                lappend shy $sc
            }
        }
    }
    if {[llength $shy]} {
        apply $op metal4 [expr {$X0 - 2.3}] [expr {[tcl::mathfunc::min {*}$shy] - 0.6}] [expr {$X0 - 1.1}] [expr {[tcl::mathfunc::max {*}$shy] + 0.6}]
    }
    lappend labels [list vss $xl [expr {$YT + 2.69}] [expr {$xl + 1.6}] [expr {$YT + 4.29}]]
    # bounding box of the drawn layers
    set bx0 1e9; set by0 1e9; set bx1 -1e9; set by1 -1e9
    foreach o $ops {
        lassign $o - a b c d
        set bx0 [expr {min($bx0,$a)}]; set by0 [expr {min($by0,$b)}]; set bx1 [expr {max($bx1,$c)}]; set by1 [expr {max($by1,$d)}]
    }
    return [dict create ops $ops labels $labels units $units tracks $tracks k $k px $px \
        bbox [list $bx0 $by0 $bx1 $by1] centre [list [expr {([lindex $X 1] + [lindex $X $C]) / 2 + 1.34}] [expr {([lindex $Y 1] + [lindex $Y $R]) / 2 + 1.34}]]]
}

# Centroid offset (um) of each capacitor from the interior centre; dict name -> {n dx dy}.
proc cap::centroids {geo} {
    lassign [dict get $geo centre] xc yc
    set s [dict create]
    foreach u [dict get $geo units] {
        lassign $u nm r c x y
        if {$nm in {R D}} { dict incr s dummies; continue }
        dict update s $nm v { if {![info exists v]} { set v {0 0 0} }; lassign $v n sx sy; set v [list [incr n] [expr {$sx + $x + 1.34}] [expr {$sy + $y + 1.34}]] }
    }
    set out [dict create]
    dict for {nm v} $s {
        if {$nm eq "dummies"} continue
        lassign $v n sx sy
        dict set out $nm [list $n [expr {$sx / $n - $xc}] [expr {$sy / $n - $yc}]]
    }
    return $out
}

# um to a Magic coordinate (internal grid 5 nm)
proc cap::um {v} {
    set i [expr {round($v * 200.0)}]
    return [format %.3fum [expr {$i / 200.0}]]
}

proc cap::magic {geo mag gds} {
    set cell [file rootname [file tail $mag]]
    set s "cd [list [file dirname $mag]]\nload [list $cell] -silent\n"
    append s "box values 0 0 0 0\nselect top cell\n"
    foreach layer {metal3 mimcap mimcc metal4 via4 via3 metal5} {
        foreach o [dict get $geo ops] {
            lassign $o l a b c d
            if {$l ne $layer} continue
            append s "box values [um $a] [um $b] [um $c] [um $d]\npaint $l\n"
        }
    }
    set i 0
    foreach l [dict get $geo labels] {
        lassign $l n a b c d
        append s "box values [um $a] [um $b] [um $c] [um $d]\nlabel $n center metal5\nport make [incr i]\nport use [expr {$n eq "vss" ? "ground" : "signal"}]\nport class inout\n"
    }
    append s "select top cell\nsave [list $cell]\n"
    if {$gds ne ""} { append s "gds write [list $gds]\n" }
    append s "puts \"CELL-BBOX: \[box values\]\"\n"
    return $s
}

# xschem sheet of the cell for LVS: the 7 capacitors and the dummies (both plates on vss),
# written as caparray.sch into DIR (the .mag's folder: filter/ for the committed cell, the
# test's run folder for a test build, so a test never rewrites the committed sheet).
proc cap::schematic {units ndummy dir} {
    variable caps; variable W
    xdraw::folder $dir
    xdraw::sheet -560 "Filter capacitor array (caparray): cap_mim_m3_1 units, common-centroid, dummy ring" \
        "unit W=L=$W um (16.0 fF); MF = unit count (run/filter/hand/hand.res); c0 = top plate, c1 = bottom plate (m3)
dummies: $ndummy units, both plates on vss (ring and spare sites); layout filter/caparray.mag from filter/caparray.tcl" \
        -260 {{iopin n1} {iopin n3} {iopin out} {iopin nL2} {iopin nL4} {iopin vss}}
    set x 300
    foreach {c t b} $caps {
        xdraw::mim $c $x 0 $W [dict get $units $c] $t $b
        incr x 200
    }
    xdraw::mim CD $x 0 $W $ndummy vss vss
    xdraw::write caparray.sch
    return [file join $dir caparray.sch]
}

# Build the cell; returns dict mag gds sch plan geo cent area
proc cap::build {mag dir} {
    variable root
    set units [units]
    set plan [plan $units]
    set geo [geometry $plan]
    set ndum [expr {[llength [lsearch -all -inline -index 0 [dict get $geo units] R]] + [llength [lsearch -all -inline -index 0 [dict get $geo units] D]]}]
    file mkdir $dir [file dirname $mag]
    set sch [schematic $units $ndum [file dirname [file normalize $mag]]]
    set mag [file normalize $mag]; set dir [file normalize $dir]
    set gds [file join $dir [file rootname [file tail $mag]].gds]
    file delete -force $mag $gds
    set out [signoff::magic [magic $geo $mag $gds] [file join $dir build_caparray.log]]
    if {![file exists $mag]} { error "caparray: $mag not written (see $dir/build_caparray.log)" }
    lassign [dict get $geo bbox] x0 y0 x1 y1
    return [dict create mag $mag gds $gds sch $sch units $units plan $plan geo $geo cent [centroids $geo] ndummy $ndum \
        w [expr {$x1 - $x0}] h [expr {$y1 - $y0}]]
}

proc cap::summary {b} {
    set p [dict get $b plan]
    set s "caparray: [dict get $p R] x [dict get $p C] interior sites ([dict get $p spare] spare), dummy ring -> [expr {[dict get $p R] + 2}] x [expr {[dict get $p C] + 2}] units, [dict get $b ndummy] dummies\n"
    append s "channel tracks per column (max) [dict get $b geo k], column pitch [format %.2f [dict get $b geo px]] um, row pitch $cap::py um\n"
    append s [format "area %.2f x %.2f um = %.0f um2 (%.4f mm2)\n" [dict get $b w] [dict get $b h] [expr {[dict get $b w] * [dict get $b h]}] [expr {[dict get $b w] * [dict get $b h] * 1e-6}]]
    append s "cap   units  centroid dx(um)  dy(um)\n"
    dict for {c v} [dict get $b cent] {
        lassign $v n dx dy
        append s [format "%-4s  %5d  %14.4f  %7.4f\n" $c $n [expr {abs($dx) < 5e-5 ? 0.0 : $dx}] [expr {abs($dy) < 5e-5 ? 0.0 : $dy}]]
    }
    append s "placement (top row first; R = ring dummy, D = spare dummy):\n"
    set g [dict get $p grid]
    for {set i [expr {[llength $g] - 1}]} {$i >= 0} {incr i -1} { append s "  [join [lmap n [lindex $g $i] {format %-4s $n}] {}]\n" }
    return $s
}

# Parasitic capacitors of the PEX netlist between signal nets and to vss/substrate, as report
# lines. Magic also counts met4-over-met3 overlap inside each unit's capm footprint (about
# 0.85 fF per unit, measured on one unit alone), which capm shields in silicon: the n1-n3 and
# out-n3 figures hold 22 and 8 units' worth of it.
proc cap::pexcaps {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set s "  PEX parasitics (fF; Magic C + coupling, no R):\n"
    set rows {}
    foreach {- a b v} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $txt] {
        set f [string tolower $v]
        if {[regexp {^([0-9.e+-]+)([fp]?)} $f -> x u]} { set x [expr {$x * ($u eq "p" ? 1000.0 : $u eq "f" ? 1.0 : 1e15)}] }
        lappend rows [list [join [lsort [list $a $b]] -] $x]
    }
    foreach r [lsort -real -decreasing -index 1 $rows] { append s [format "    %-12s %8.2f\n" {*}$r] }
    return $s
}

# Sign-off of a built cell: dict drc_magic drc_klayout lvs pex ok
proc cap::signoff {b dir pexfile} {
    set mag [dict get $b mag]; set cell [file rootname [file tail $mag]]
    set spice [xschem::netlist [dict get $b sch] [file join $dir lvs_netlist] 1]
    set dm [signoff::drc_magic $mag [file join $dir drc_magic.log]]
    set dk [signoff::drc_klayout [dict get $b gds] $cell [file join $dir drc_klayout.lyrdb]]
    set lvs [signoff::lvs $mag $spice caparray [file join $dir lvs]]
    set pex [signoff::pex $mag $spice caparray $pexfile]
    set ok [expr {[dict get $dm count] == 0 && [dict get $dk count] == 0 && [dict get $lvs ok] && [dict get $pex ok]}]
    return [dict create drc_magic $dm drc_klayout $dk lvs $lvs pex $pex ok $ok spice $spice]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create -mag [file join $root filter caparray.mag] -dir [file join $env::run filter layout] -signoff 1]
    set opt [env::opts $opt $argv]
    set t0 [clock milliseconds]
    if {[catch {cap::build [dict get $opt -mag] [dict get $opt -dir]} b]} { puts stderr $b; exit 1 }
    set txt [cap::summary $b]
    puts -nonewline $txt
    puts "built [dict get $b mag] in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
    set rc 0
    if {[dict get $opt -signoff]} {
        set t1 [clock milliseconds]
        set so [cap::signoff $b [dict get $opt -dir] [file join $env::run filter pex caparray.spice]]
        set s "sign-off:\n"
        append s "  DRC magic drc(full): [dict get $so drc_magic count] [dict get $so drc_magic why]\n"
        append s "  DRC KLayout sky130A_mr.drc (feol beol offgrid): [dict get $so drc_klayout count] [dict get $so drc_klayout why]\n"
        append s "  LVS netgen: [expr {[dict get $so lvs ok] ? "match" : "FAIL [dict get $so lvs why]"}] ([dict get $so lvs report])\n"
        append s "  PEX: [dict get $so pex file] ([dict get $so pex caps] capacitors) [dict get $so pex why]\n"
        append s [cap::pexcaps [dict get $so pex file]]
        append s "  sign-off time [format %.1f [expr {([clock milliseconds] - $t1) / 1000.0}]] s\n"
        puts -nonewline $s
        append txt $s
        set rc [expr {![dict get $so ok]}]
    }
    set fh [open [file join [dict get $opt -dir] caparray.txt] w]; puts -nonewline $fh $txt; close $fh
    exit $rc
}
