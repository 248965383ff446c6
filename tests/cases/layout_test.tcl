# Layout sign-off of the OTA cells: builds every cell from its schematic into run/, both DRC
# decks (0 errors), LVS (unique match, pins, properties), PEX (ports as the schematic), the
# committed ota/<cell>.mag equal to a fresh build, and planted faults on copies of ncell:
# (a) met1 below minimum spacing -> both DRC decks report it; (b) met1 bridge between two
# nets -> LVS fails; (c) one via1 removed -> LVS fails; (d) M22 W 17.8 -> 17.0 in the
# layout -> LVS reports a property error and fails.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root lib signoff.tcl]

set out [test::dir layout]
set cells {ncell pcell nota pota ota}

foreach c $cells {
    set r [test::cell_signoff ota $c $out]
    if {$r eq ""} continue
    set spice($c) [dict get $r spice]; set mag [dict get $r mag]; set d [dict get $r dir]
    if {$c eq "ncell"} {
        set q [signoff::pex $mag $spice($c) $c [file join $d pex ${c}_rc.spice] rc]
        test::ok "$c: RC extraction (extresist) writes resistors and all 16 devices (8 + 8 dummies)" \
            [expr {[dict get $q ok] && [dict get $q res] > 0 && [dict get $q devices] == 16}] $q
    }
}

# ---------------------------------------------------------------- planted faults (ncell)
set base [file join $out ncell]
set sites [test::sites [file join $base ncell.sites]]
proc site {what path kind} { test::site $::sites $what $path $kind }
# a faulted copy of ncell.mag in run/test/.../fault_NAME (test::magfault)
proc fault {name edit} { test::magfault $::base ncell $::out $name $edit }
interp alias {} um {} test::um

# (a) a met1 box 0.10 um from the met1 pad on M21's drain/source strip (met1.2: 0.14)
lassign [lindex [site via1 xm21 sd] 0] - - x y
set mag [fault spacing "box [um [expr {$x+0.29}] [expr {$y-0.19}] [expr {$x+0.59}] [expr {$y+0.19}]]\npaint metal1"]
set m [signoff::drc_magic $mag [file join [file dirname $mag] drc.log]]
puts "    (a) magic: [dict get $m why]"
test::ok "fault (a) met1 spacing: Magic drc(full) reports it" \
    [expr {[dict get $m count] > 0 && [string match *met1.2* [dict get $m why]]}] $m
set k [signoff::drc_klayout [file join [file dirname $mag] ncell.gds] ncell [file join [file dirname $mag] ncell.lyrdb]]
puts "    (a) klayout: [dict get $k why]"
test::ok "fault (a) met1 spacing: KLayout sky130A_mr reports it" \
    [expr {[dict get $k count] > 0 && [string match *m1.2* [dict get $k why]]}] $k

# (b) a met1 bridge between M21's two strips (nets a and s2)
lassign [site via1 xm21 sd] s1 s2
lassign $s1 - n1 x1 y1; lassign $s2 - n2 x2 y2
set mag [fault short "box [um [expr {min($x1,$x2)-0.19}] [expr {$y1-0.19}] [expr {max($x1,$x2)+0.19}] [expr {$y1+0.19}]]\npaint metal1"]
set l [signoff::lvs $mag $spice(ncell) ncell [file join [file dirname $mag] lvs]]
puts "    (b) netgen: [dict get $l why]"
test::ok "fault (b) met1 bridge $n1-$n2: LVS fails" [expr {![dict get $l ok] && $n1 ne $n2}] $l

# (c) the via1 of M21's gate (net vcn, shared with M51) removed
lassign [lindex [site via1 xm21 gate] 0] - n x y
set mag [fault open "box [um [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]]\nerase via1"]
set l [signoff::lvs $mag $spice(ncell) ncell [file join [file dirname $mag] lvs]]
puts "    (c) netgen: [dict get $l why]"
test::ok "fault (c) via1 of M21's gate ($n) removed: LVS fails" [expr {![dict get $l ok]}] $l

# (d) M22 drawn with W 17.0 instead of 17.8
set d [file join $out fault_size]
set r [signoff::build ncell [file join $root ota ncell.sch] [file join $d ncell.mag] -gds [file join $d ncell.gds] \
    -netdir [file join $d net] -override {xm22 {W 17.0}}]
set l [signoff::lvs [file join $d ncell.mag] $spice(ncell) ncell [file join $d lvs]]
puts "    (d) netgen: [dict get $l why]"
test::ok "fault (d) M22 W 17.8 -> 17.0 in the layout: LVS fails with a property error" \
    [expr {![dict get $l ok] && "property errors" in [dict get $l why]}] $l

# (e) the port label vcn erased: PEX must miss the port
set tr [lsearch -inline -index 1 [lsearch -all -inline -index 0 $sites track] vcn]
lassign $tr - - x0 ty
set mag [fault nolabel "box [um [expr {$x0-0.1}] [expr {$ty-0.3}] [expr {$x0+0.5}] [expr {$ty+0.3}]]\nerase labels"]
set p [signoff::pex $mag $spice(ncell) ncell [file join [file dirname $mag] pex ncell.spice]]
test::ok "fault (e) port label vcn erased: PEX port check fails" [expr {![dict get $p ok]}] $p

# (f) the up-to-date check tells a differing layout (the M22 fault) from the fresh build
test::ok "fault (f) a changed layout is not equal to the fresh build" \
    [expr {[test::stripts [file join $out fault_size ncell.mag]] ne [test::stripts [file join $out ncell ncell.mag]]}]

# ---------------------------------------------------------------- the scheme beyond the OTA's
# devices: fingers (nf 2, 3), multipliers (m 2), an NMOS body on a non-ground net, a PMOS body
# on a non-supply net
set d [file join $out generic]
file mkdir $d
set fh [open [file join $d gen.spice] w]
puts $fh ".subckt gen a b g vdd vss
XM1 a g vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 m=1
XM2 b g a a sky130_fd_pr__nfet_01v8_lvt L=1 W=3 nf=3 m=1
XM3 b g vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=6 nf=2 m=2
XM4 a b vdd a sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 m=1
.ends"
close $fh
signoff::magic "source [list [file join $root lib layout.tcl]]\nlayout::build gen [list [file join $d gen.spice]] [list [file join $d gen.mag]] -gds [list [file join $d gen.gds]]" [file join $d build.log]
set m [signoff::drc_magic [file join $d gen.mag] [file join $d drc.log]]
set k [signoff::drc_klayout [file join $d gen.gds] gen [file join $d gen.lyrdb]]
set l [signoff::lvs [file join $d gen.mag] [file join $d gen.spice] gen [file join $d lvs]]
test::ok "generic cell (nf 2/3, m 2, bodies off the rails): DRC 0/0, LVS match" \
    [expr {[dict get $m count] == 0 && [dict get $k count] == 0 && [dict get $l ok]}] [list $m $k $l]

test::done
