# Layout sign-off of the tuning loops' cells (tuning/layout.tcl, lib/layout.tcl): builds tgate,
# clkgen, opamp (res_high_po + cap_mim_m3_1), nbias (the bias diode), ntune and ptune (flat, 179 devices each, OTA dummies included) from
# their schematics into run/test/tuning_layout; both DRC decks 0 errors, LVS unique match with
# pins and properties, PEX ports in schematic order, the committed tuning/<cell>.mag equal to
# the fresh build; planted faults on copies of tgate: (a) met1 below minimum spacing -> both
# DRC decks report it; (b) met1 bridge a-b -> LVS fails; (c) the via1 of MN's gate removed ->
# LVS fails; (d) MN W 3 -> 2.7 in the layout -> LVS property error.
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root lib signoff.tcl]

set t0 [clock seconds]
set out [test::dir tuning_layout]
set cells {tgate clkgen opamp nbias ntune ptune}

foreach c $cells {
    set r [test::cell_signoff tuning $c $out]
    if {$r eq ""} continue
    set spice($c) [dict get $r spice]; set mag [dict get $r mag]; set d [dict get $r dir]
}
# the op-amp's passives are really there (the extracted LVS netlist), not merged away
if {[info exists spice(opamp)]} {
    set fh [open [file join $out opamp lvs ext opamp.spice]]; set x [read $fh]; close $fh
    test::ok "opamp: extracted res_high_po_0p35 L=20 and two 22.2 x 22.2 MIM capacitors" \
        [expr {[regexp -all -nocase {sky130_fd_pr__res_high_po_0p35 l=20\M} $x] == 1 &&
               [regexp -all -nocase {sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2} $x] == 2}]
}

# ---------------------------------------------------------------- planted faults (tgate)
set base [file join $out tgate]
set sites [test::sites [file join $base tgate.sites]]
proc site {what path kind} { test::site $::sites $what $path $kind }
# a faulted copy of tgate.mag in run/test/.../fault_NAME (test::magfault)
proc fault {name edit} { test::magfault $::base tgate $::out $name $edit }
interp alias {} um {} test::um

# (a) a met1 box 0.10 um left of the via1 pad on MN's left strip (met1.2: 0.14)
lassign [lindex [site via1 xmn sd] 0] - - x y
set mag [fault spacing "box [um [expr {$x-0.59}] [expr {$y-0.19}] [expr {$x-0.29}] [expr {$y+0.19}]]\npaint metal1"]
set m [signoff::drc_magic $mag [file join [file dirname $mag] drc.log]]
test::ok "fault (a) met1 spacing: Magic drc(full) reports met1.2" \
    [expr {[dict get $m count] > 0 && [string match *met1.2* [dict get $m why]]}] $m
set k [signoff::drc_klayout [file join [file dirname $mag] tgate.gds] tgate [file join [file dirname $mag] tgate.lyrdb]]
test::ok "fault (a) met1 spacing: KLayout sky130A_mr reports m1.2" \
    [expr {[dict get $k count] > 0 && [string match *m1.2* [dict get $k why]]}] $k

# (b) a met1 bridge from MN's left strip (net a) over its right strip (net b)
lassign [lindex [site via1 xmn sd] 0] - n1 x1 y1
lassign [lindex [site via1 xmn jog] 0] - n2 x2 y2
set mag [fault short "box [um [expr {$x1-0.19}] [expr {$y1-0.19}] [expr {$x2+0.19}] [expr {$y1+0.19}]]\npaint metal1"]
set l [signoff::lvs $mag $spice(tgate) tgate [file join [file dirname $mag] lvs]]
test::ok "fault (b) met1 bridge $n1-$n2: LVS fails" [expr {![dict get $l ok] && $n1 ne $n2}] $l

# (c) the via1 of MN's gate jog (net en) removed
set g [lsearch -inline -index 1 [site via1 xmn jog] en]
lassign $g - n x y
set mag [fault open "box [um [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]]\nerase via1"]
set l [signoff::lvs $mag $spice(tgate) tgate [file join [file dirname $mag] lvs]]
test::ok "fault (c) via1 of MN's gate ($n) removed: LVS fails" [expr {![dict get $l ok] && $n eq "en"}] $l

# (d) MN drawn with W 2.7 instead of 3
set d [file join $out fault_size]
signoff::build tgate [file join $root tuning tgate.sch] [file join $d tgate.mag] -gds [file join $d tgate.gds] \
    -netdir [file join $d net] -override {xmn {W 2.7}}
set l [signoff::lvs [file join $d tgate.mag] $spice(tgate) tgate [file join $d lvs]]
test::ok "fault (d) MN W 3 -> 2.7 in the layout: LVS fails with a property error" \
    [expr {![dict get $l ok] && "property errors" in [dict get $l why]}] $l

puts "tuning layout test: [expr {[clock seconds] - $t0}] s"
test::done
