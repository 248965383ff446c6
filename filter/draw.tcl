# Generator of the gm-C ladder schematic and symbol (xschem 3.4.7):
#   filter/filter.sch and filter/filter.sym
# The generated files are committed; edit the connections or unit counts here and rerun:
#   tclsh filter/draw.tcl
# Style as ota/draw.tcl: instances in a row, every pin on a short wire stub ending in a
# lab_pin net label; ipin/opin/iopin for the ports; a title text on the sheet. The drawing
# primitives (inst, mim, ports, boxsym, write ...) are lib/xdraw.tcl's.
#
# The ladder is filter/hand.tcl's realisation (i): 7 identical OTAs (ota/ota.sym, Iout out of
# pin out = Gm (v2 - v1)), hand::otas gives "Gm(Vp - Vm) into node": v2 = Vp, v1 = Vm,
# out = node, and hand's ground "0" is the signal ground vref. Node n5 is the port out.
# Capacitors: kit cap_mim_m3_1 unit cells, MF = the unit count of the hand analysis
# (run/filter/hand/hand.res, gmc.<C>_units; the defaults below are the milestone-one values).
# Unit cell W = L = 2.68 um: the kit model (combined library, tt) gives
#   C = sw_cap_mim_ca (W + dw)(L + dw) = 2 fF/um2 x (2.68 + 0.15 um)^2 = 16.02 fF per unit
# (measured with ngspice: 16.018 fF; the model has no separate perimeter term, its edge
# effect is the width bias dw = 0.15 um; a 2.83 um square would give 17.76 fF).
# Plates: pin c0 = top plate (capm), c1 = bottom plate (m3, the larger parasitic to the
# substrate; not in the kit's SPICE model). Grounded caps have c1 on vss. The floating caps
# put c1 on the node with the larger grounded capacitance: n3 (C3 = 90 units) for both
# C2 (n1: C1 = 46 units) and C4 (n5: C5 = 56 units).

source [file join [file dirname [file dirname [file normalize [info script]]]] lib xdraw.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib env.tcl]

namespace eval fdraw {
    variable dir  [file dirname [file normalize [info script]]]
    variable root [file dirname $dir]
    variable unitW 2.68
    # default unit counts (hand analysis, milestone one); replaced from hand.res if present
    variable units [dict create C1 46 C2 22 C3 90 C4 8 C5 56 CL2 52 CL4 67]
    namespace import ::xdraw::*
}
xdraw::folder $fdraw::dir

# Unit counts from the hand analysis results when present (gmc.<C>_units).
proc fdraw::load_units {} {
    variable root; variable units
    set f [file join $env::run filter hand hand.res]
    if {![file exists $f]} { puts "filter/draw.tcl: $f missing, using the built-in unit counts"; return }
    set fh [open $f]
    while {[gets $fh line] >= 0} {
        if {[regexp {^\S+ gmc\.(C\w+)_units (\d+)$} $line -> c u] && [dict exists $units $c]} { dict set units $c $u }
    }
    close $fh
}

# Dummy unit count of the capacitor array (filter/caparray.tcl writes filter/caparray.sch).
proc fdraw::dummies {} {
    variable dir
    set fh [open [file join $dir caparray.sch]]; set txt [read $fh]; close $fh
    if {![regexp {name=CD [^\n]*MF=(\d+)} $txt -> n]} { error "filter/draw.tcl: no CD in caparray.sch" }
    return $n
}

# hand::otas (filter/hand.tcl) with "0" -> vref and n5 -> out:
# name  out  Vp(v2)  Vm(v1)
proc fdraw::otalist {} {
    return {
        {OTA1 n1  in   n1}
        {OTA2 nL2 n1   n3}
        {OTA3 n1  vref nL2}
        {OTA4 n3  nL2  nL4}
        {OTA5 nL4 n3   out}
        {OTA6 out nL4  vref}
        {OTA7 out vref out}
    }
}

proc fdraw::symbol {} {
    boxsym filter.sym "gm-C ladder" {{in in l} {out out r} {vref in l} {vcn in t} {vcp in t} {vdd inout t} {vss inout b}} 200
}

proc fdraw::filter {} {
    variable units; variable unitW
    sheet -560 "Fifth-order elliptic gm-C ladder (filter): Vout/Vin = -6 dB in the passband, non-inverting" \
        "7 identical OTAs, Iout out of pin out = Gm (v2 - v1); signal ground vref; node n5 = out
OTA1 Gm(in-n1)->n1 (Rs)   OTA2 Gm(n1-n3)->nL2 (L2)   OTA3 Gm(vref-nL2)->n1   OTA4 Gm(nL2-nL4)->n3
OTA5 Gm(n3-out)->nL4 (L4)   OTA6 Gm(nL4-vref)->out   OTA7 Gm(vref-out)->out (RL)
caps: kit cap_mim_m3_1 unit cells W=L=[set fdraw::unitW] um (16.0 fF each), MF = units; c1 = bottom plate (m3)
floating C2 (n1-n3), C4 (n3-out): bottom plate on n3, the node with the largest grounded C
CD: the capacitor array's dummy units (filter/caparray.tcl), both plates on vss" \
        -260 {{ipin in} {opin out} {ipin vref} {ipin vcn} {ipin vcp} {iopin vdd} {iopin vss}}
    set x 300
    foreach o [otalist] {
        lassign $o name out vp vm
        inst ota/ota.sym x$name $x -100 [dict create v1 $vm v2 $vp vref vref vcn vcn vcp vcp out $out vdd vdd vss vss] 1
        incr x 400
    }
    # capacitors: grounded to vss (bottom plate), floating with the bottom plate on n3
    set x 300
    foreach {name top bot} {C1 n1 vss C2 n1 n3 C3 n3 vss C4 out n3 C5 out vss CL2 nL2 vss CL4 nL4 vss} {
        mim $name $x 300 $unitW [dict get $units $name] $top $bot
        incr x 300
    }
    # the capacitor array's dummy units (ring and spare sites, both plates on vss): real
    # devices of the layout, so the schematic holds them too (count from filter/caparray.sch)
    mim CD $x 300 $unitW [dummies] vss vss
    write filter.sch
}

fdraw::load_units
fdraw::symbol
fdraw::filter
