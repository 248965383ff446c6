# Filter capacitor array (filter/caparray.tcl): builds the cell under run/test/caparray (not
# the committed filter/caparray.mag), checks the placement (unit counts from the hand analysis,
# every centroid on the array centre, a full ring of dummies), then signs it off: Magic
# drc(full) and the KLayout kit deck both 0, netgen LVS match, PEX netlist written; the
# extracted devices per net pair are also counted here, independently of netgen.
# Planted faults, each on a copy of the cell under run/test/caparray/:
#   drc   one unit's capm (+ its contact) moved up 2.4 um, 0.68 um from the next capm
#         (capm.2a 0.84): both DRC decks must report errors, Magic among them capm.2a;
#   short a met4 bridge between vertically adjacent units of n1 and out: LVS must fail;
#   unit  one unit of the smallest capacitor erased (capm + contact): LVS must fail;
#   via   one unit's top-plate contact (mimcc, the via3 of the MIM) erased: LVS must fail.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need hand
set hres [file join $env::run filter hand hand.res]
source [file join $root filter caparray.tcl]

set t0 [clock milliseconds]
set out [test::dir caparray]

set b [cap::build [file join $out caparray.mag] $out]
set units [dict get $b units]
set plan [dict get $b plan]
set geo [dict get $b geo]

# placement
set hand [dict create]
set fh [open $hres]
while {[gets $fh l] >= 0} { if {[regexp {gmc\.(C\w+)_units\s+(\d+)} $l -> c n] && $c ne "Ctot"} { dict set hand $c $n } }
close $fh
dict unset hand ctot
test::ok "7 capacitors with the hand analysis's unit counts" [expr {[dict size $units] == 7 && [lsort -stride 2 $units] eq [lsort -stride 2 $hand]}] "$units vs $hand"
set cnt [dict create]
foreach row [dict get $plan grid] { foreach n $row { dict incr cnt $n } }
set okc 1
dict for {c n} $units { if {![dict exists $cnt $c] || [dict get $cnt $c] != $n} { set okc 0 } }
test::ok "placed unit counts equal the hand counts" $okc $cnt
set worst 0
dict for {c v} [dict get $b cent] { lassign $v n dx dy; set worst [expr {max($worst, abs($dx), abs($dy))}] }
test::ok "every centroid on the array centre (worst offset $worst um < 0.005)" [expr {$worst < 0.005}] [dict get $b cent]
set NR [expr {[dict get $plan R] + 2}]; set NC [expr {[dict get $plan C] + 2}]
set ring 1
foreach u [dict get $geo units] {
    lassign $u nm r c
    set edge [expr {$r == 0 || $c == 0 || $r == $NR - 1 || $c == $NC - 1}]
    if {$edge != ($nm eq "R")} { set ring 0 }
}
test::ok "dummy ring all round ($NR x $NC units)" $ring

# sign-off of the cell
set so [cap::signoff $b $out [file join $out pex caparray.spice]]
test::ok "Magic drc(full): 0 errors" [expr {[dict get $so drc_magic count] == 0}] [dict get $so drc_magic why]
test::ok "KLayout sky130A_mr.drc (feol beol offgrid): 0 errors" [expr {[dict get $so drc_klayout count] == 0}] [dict get $so drc_klayout why]
test::ok "netgen LVS: circuits match uniquely" [dict get $so lvs ok] [dict get $so lvs why]
test::ok "PEX netlist written with the schematic's ports" [dict get $so pex ok] [dict get $so pex why]

# extracted devices per (top, bottom) net pair, counted from the LVS extraction
set pairs [dict create]
foreach l [xschem::lines [dict get $so lvs laynet]] {
    if {[regexp {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $l -> na nb par]} {
        if {![regexp {(^|\s)w=2\.68(\s|$)} $par] || ![regexp {(^|\s)l=2\.68(\s|$)} $par]} { set na "badsize"; set nb $par }
        dict incr pairs "$na $nb"
    }
}
set want [dict create]
foreach {c t bo} $cap::caps { dict incr want [string tolower "$t $bo"] [dict get $units $c] }
dict incr want "vss vss" [dict get $b ndummy]
set okp 1
dict for {k v} $want { if {![dict exists $pairs $k] || [dict get $pairs $k] != $v} { set okp 0 } }
test::ok "extracted 2.68 x 2.68 units per net pair = schematic ([dict size $want] pairs)" [expr {$okp && [dict size $pairs] == [dict size $want]}] "got $pairs want $want"
set fh [open [dict get $so pex file]]; set ptxt [read $fh]; close $fh
set ndev [regexp -all -line -nocase {^X\S*\s.*cap_mim_m3_1} $ptxt]
set nall [expr {[llength [dict get $geo units]]}]
test::ok "PEX netlist holds all $nall unit devices and parasitic C" [expr {$ndev == $nall && [dict get $so pex caps] > 0}] "$ndev devices, [dict get $so pex caps] C"

# planted faults on copies
proc fault {name script} {
    global out
    set d [file join $out fault_$name]
    file mkdir $d
    file copy -force [file join $out caparray.mag] [file join $d caparray.mag]
    set gds [file join $d caparray.gds]
    signoff::magic "cd [list $d]\nload caparray\n$script\nselect top cell\nsave caparray\ngds write [list $gds]\n" [file join $d edit.log]
    return [file join $d caparray.mag]
}
proc um {v} { cap::um $v }
proc unitbox {u {dx0 0} {dy0 0} {dx1 2.68} {dy1 2.68}} {
    lassign $u - - - x y
    return "[um [expr {$x + $dx0}]] [um [expr {$y + $dy0}]] [um [expr {$x + $dx1}]] [um [expr {$y + $dy1}]]"
}
set interior [lmap u [dict get $geo units] {expr {[lindex $u 0] ni {R D} ? $u : [continue]}}]
set bypos [dict create]
foreach u [dict get $geo units] { dict set bypos "[lindex $u 1] [lindex $u 2]" $u }

# drc: capm + contact of a unit moved up 2.4 um
set u [lindex $interior [expr {[llength $interior] / 2}]]
set mag [fault drc "box values [unitbox $u]\nselect area mimcap\nselect more area mimcc\nmove n 2.4um"]
set dm [signoff::drc_magic $mag [file join [file dirname $mag] drc_magic.log]]
set capm2a [expr {[lsearch -glob [dict get $dm why] *capm.2a*] >= 0}]
test::ok "fault drc: Magic reports errors, capm.2a among them ([dict get $dm count])" [expr {[dict get $dm count] > 0 && $capm2a}] [dict get $dm why]
set dk [signoff::drc_klayout [file join [file dirname $mag] caparray.gds] caparray [file join [file dirname $mag] drc_klayout.lyrdb]]
test::ok "fault drc: KLayout reports errors ([dict get $dk count])" [expr {[dict get $dk count] > 0}] [dict get $dk why]

set spice [dict get $so spice]
# short: met4 bridge between vertically adjacent n1 and out units (through the row gap)
set pair ""
foreach u $interior {
    lassign $u nm r c
    if {![dict exists $bypos "[expr {$r + 1}] $c"]} continue
    set v [dict get $bypos "[expr {$r + 1}] $c"]
    set nets [lsort [list [cap::topnet $nm] [cap::topnet [lindex $v 0]]]]
    if {$nets eq {n1 out}} { set pair [list $u $v]; break }
}
test::ok "fault short: an n1 unit under or over an out unit exists" [expr {$pair ne ""}]
if {$pair ne ""} {
    set u [lindex $pair 0]
    set mag [fault short "box values [unitbox $u 1.0 2.0 1.6 [expr {$cap::py + 0.5}]]\npaint metal4"]
    set lvs [signoff::lvs $mag $spice caparray [file join [file dirname $mag] lvs]]
    test::ok "fault short n1-out: LVS fails" [expr {![dict get $lvs ok]}] [dict get $lvs why]
}
# unit: one unit of the smallest capacitor erased
set small [lindex [lsort -integer -stride 2 -index 1 $units] 0]
set u [lsearch -inline -index 0 $interior $small]
set mag [fault unit "box values [unitbox $u]\nerase mimcc\nerase mimcap"]
set lvs [signoff::lvs $mag $spice caparray [file join [file dirname $mag] lvs]]
test::ok "fault unit: one $small unit erased: LVS fails" [expr {![dict get $lvs ok]}] [dict get $lvs why]
# via: one unit's top-plate contact erased (capm kept)
set u [lsearch -inline -index 0 $interior C1]
set mag [fault via "box values [unitbox $u 0.2 0.2 2.48 2.48]\nerase mimcc\npaint mimcap"]
set lvs [signoff::lvs $mag $spice caparray [file join [file dirname $mag] lvs]]
test::ok "fault via: one C1 unit's mimcc erased: LVS fails" [expr {![dict get $lvs ok]}] [dict get $lvs why]

puts "caparray test [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
test::done
