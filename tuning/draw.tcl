# Generator of the tuning-loop schematics and symbols (xschem 3.4.7):
#   tuning/clkgen tgate opamp ntune ptune nbias tuning  (.sch and .sym)
# The generated files are committed; edit the sizes here and rerun:   tclsh tuning/draw.tcl
# Same style as ota/draw.tcl: kit devices in rows/columns, every pin on a short stub ending
# in a lab_pin net label; ipin/opin/iopin ports; a title text per sheet; the drawing
# primitives are lib/xdraw.tcl's (fet takes W L: sizes come from the table via {*}[sz k]).
# Project symbols are referenced as <folder>/<cell>.sym (tuning/tgate.sym, ota/ota.sym):
# the project root must be on XSCHEM_LIBRARY_PATH (lib/xschem.tcl adds it).
#
# Loop (thesis figs. 3.4, 3.7, 3.8; hand numbers in tuning/hand.tcl):
#   replica OTA, v1 = vref, v2 = vb, output into the integrator's virtual ground x:
#     N loop vb = vbn = vref + 0.4 V: only the N-OTA of the v2 half conducts, it sources
#       GmN*Vb into x (through the ME mirror);
#     P loop vb = vbp = vref - 0.4 V: only the P-OTA of the v2 half conducts, it sinks
#       GmP*Vb from x (through the MF mirror).
#   switched capacitor Csc (1 pF): ph1 left plate to vb, right plate to vref; ph2 left plate to
#     vref, right plate to x: it removes Csc*(vb - vref) from x per period (N loop: drains
#     fclk*Csc*Vb; P loop: supplies it). Bottom-plate-insensitive four-switch form.
#   integrating amplifier (inverting, Cint = 20 pF from vi to x, + input at vref):
#     N: Gm too small -> net charge out of x -> vi rises -> Vcn rises -> GmN rises.
#     P: Gm too small -> net charge into x -> vi falls -> Vcp falls -> GmP rises.
#   Cv (10 pF) from vi to vss: supplies the charge packet at ph2 so vi barely kicks.
#   RC hold: res_high_po from vi to vc, Chold (5 pF) to vss, pole at ~fclk/30 for 10 MHz.
#   The other control voltage of each replica is the other loop's output (see ntune title).

source [file join [file dirname [file dirname [file normalize [info script]]]] lib xdraw.tcl]

namespace eval draw {
    variable dir [file dirname [file normalize [info script]]]
    # sizes (um); unit MIM capacitor ~1 pF (22 x 22 um), hold resistor ~95 kohm
    variable cu_w 22.2
    variable size [dict create \
        inv_n {0.65 0.15} inv_p {1.3 0.15} buf_n {1 0.15} buf_p {2 0.15} \
        nor_n {0.65 0.15} nor_p {2.6 0.15} dly_n {0.42 1} dly_p {0.42 1} \
        tg_n {3 0.15} tg_p {6 0.15} \
        op_in {4 1} op_ld {2 1} op_tail {3 2} op_m6 {6.7 1} op_m7 {5 2} op_rz {0.35 20} \
        bias {1 2} hold_r {0.35 93} csc 1 cint 20 chold 5 cc 2 cvi 10]
    namespace import ::xdraw::*
}
xdraw::folder $draw::dir

# size table lookup: {W L} of a device (expand into fet/res with {*}), or a cap's unit count
proc draw::sz {k} { variable size; return [dict get $size $k] }
# MIM capacitor of mf unit cells of cu_w x cu_w um
proc draw::cap {name x y mf top bot} { variable cu_w; mim $name $x $y $cu_w $mf $top $bot }


# ---------------------------------------------------------------- symbols
proc draw::symbols {} {
    boxsym clkgen.sym "clock gen" {{clk in l} {ph1 out r} {ph1b out r} {ph2 out r} {ph2b out r} {vdd inout t} {vss inout b}}
    boxsym tgate.sym "TG" {{a inout l} {b inout r} {en in t} {enb in t} {vdd inout t} {vss inout b}} 120
    boxsym opamp.sym "int. amp" {{inn in l} {inp in l} {out out r} {nb in b} {vdd inout t} {vss inout b}} 140
    set lp {{ph1 in l} {ph1b in l} {ph2 in l} {ph2b in l} {vref in l} {vb in l} {nb in l}}
    boxsym ntune.sym "N tuning loop" [concat $lp {{vcp in r} {vcn out r} {vdd inout t} {vss inout b}}] 200
    boxsym ptune.sym "P tuning loop" [concat $lp {{vcn in r} {vcp out r} {vdd inout t} {vss inout b}}] 200
    boxsym nbias.sym "bias" {{ibias inout l} {vss inout b}} 100
    boxsym tuning.sym "Gm tuning" {{clk in l} {vref in l} {vbn in l} {vbp in l} {ibias in l}
        {vcn out r} {vcp out r} {vdd inout t} {vss inout b}} 200
}

# ---------------------------------------------------------------- sheets
set N nfet_01v8; set P pfet_01v8

# inverter at column x: in -> out (pfet above, nfet below)
proc draw::inv {name x y in out {kn inv_n} {kp inv_p}} {
    global N P
    fet M${name}p $P $x $y {*}[sz $kp] [list $out $in vdd vdd]
    fet M${name}n $N $x [expr {$y + 200}] {*}[sz $kn] [list $out $in vss vss]
}
# two-input NOR: series pfets (a at vdd side), parallel nfets
proc draw::nor2 {name x y a b out} {
    global N P
    fet M${name}pa $P $x $y {*}[sz nor_p] [list ${name}_m $a vdd vdd]
    fet M${name}pb $P $x [expr {$y + 200}] {*}[sz nor_p] [list $out $b ${name}_m vdd]
    fet M${name}na $N $x [expr {$y + 400}] {*}[sz nor_n] [list $out $a vss vss]
    fet M${name}nb $N [expr {$x + 160}] [expr {$y + 400}] {*}[sz nor_n] [list $out $b vss vss]
}

proc draw::clkgen {} {
    sheet -560 "Two-phase non-overlapping clock generator (clkgen)" \
        "ph1 = NOR(clkb, d2), ph2 = NOR(clk, d1): cross-coupled NOR latch; each NOR output is buffered\n(n -> phXb -> phX) and the buffered phase, delayed by a 4-stage long-channel chain, closes the\nother NOR, so one phase rises only after the other has fallen at the outputs + a few ns.\nph1 is high while clk is high." \
        -300 {{ipin clk} {opin ph1} {opin ph1b} {opin ph2} {opin ph2b} {iopin vdd} {iopin vss}}
    inv I0 300 -200 clk clkb
    nor2 NA 560 -200 clkb d2 n1
    nor2 NB 560 500 clk d1 n2
    inv B1 900 -200 n1 ph1b buf_n buf_p
    inv B2 1100 -200 ph1b ph1 buf_n buf_p
    inv B3 900 500 n2 ph2b buf_n buf_p
    inv B4 1100 500 ph2b ph2 buf_n buf_p
    # delay chains: ph1 -> d1, ph2 -> d2
    set x 1400
    foreach {src dst tag} {ph1 d1 D1 ph2 d2 D2} {
        set y [expr {$tag eq "D1" ? -200 : 500}]
        set in $src
        for {set k 1} {$k <= 4} {incr k} {
            set o [expr {$k == 4 ? $dst : "${tag}_$k"}]
            inv ${tag}$k [expr {$x + ($k - 1) * 200}] $y $in $o dly_n dly_p
            set in $o
        }
    }
    write clkgen.sch
}

proc draw::tgate {} {
    global N P
    sheet -400 "Transmission gate (tgate): a-b closed while en = 1 (enb = 0)" \
        "nfet_01v8 [join [sz tg_n] /] || pfet_01v8 [join [sz tg_p] /] (W/L um); bodies to the rails" \
        -200 {{iopin a} {iopin b} {ipin en} {ipin enb} {iopin vdd} {iopin vss}}
    fet MN $N 300 -40 {*}[sz tg_n] {a en b vss}
    fet MP $P 560 -40 {*}[sz tg_p] {b enb a vdd}
    write tgate.sch
}

proc draw::opamp {} {
    global N P
    sheet -560 "Integrating amplifier (opamp): two-stage Miller, NMOS input pair" \
        "out = A (inp - inn); M1 (inn) on the diode side of the PMOS mirror M3/M4, M2 (inp) on its output d2;\nM6 PMOS common source with M7 NMOS sink (out from ~0.1 V to ~1.7 V); Cc with Rz across M6.\nBias: nb from the tile's bias diode (ibias 1 uA): tail M5 3 uA, M7 5 uA." \
        -300 {{ipin inn} {ipin inp} {opin out} {ipin nb} {iopin vdd} {iopin vss}}
    fet M3 $P 300 -200 {*}[sz op_ld] {d1 d1 vdd vdd}
    fet M4 $P 560 -200 {*}[sz op_ld] {d2 d1 vdd vdd} 1
    fet M1 $N 300 40 {*}[sz op_in] {d1 inn t t}
    fet M2 $N 560 40 {*}[sz op_in] {d2 inp t t} 1
    fet M5 $N 430 280 {*}[sz op_tail] {t nb vss vss}
    fet M6 $P 900 -200 {*}[sz op_m6] {out d2 vdd vdd}
    fet M7 $N 900 280 {*}[sz op_m7] {out nb vss vss}
    res Rz 1160 -200 {*}[sz op_rz] d2 z vss
    cap Cc 1160 40 [sz cc] z out
    write opamp.sch
}

# One loop sheet; kind n | p. vb is the loop's bias (vbn or vbp at the tile level).
proc draw::loop {kind} {
    set own [expr {$kind eq "n" ? "vcn" : "vcp"}]
    set other [expr {$kind eq "n" ? "vcp" : "vcn"}]
    if {$kind eq "n"} {
        set title "N-type SC tuning loop (ntune), thesis fig. 3.7: sets Vcn so that GmN = fclk Csc"
        set note "replica OTA v1 = vref, v2 = vb = vref + 0.4 V: only the N-OTA of the v2 half conducts and sources GmN Vb into x;\nCsc (1 pF) removes Csc Vb from x each period (ph1: vb | vref, ph2: vref | x) = fclk Csc Vb.\nIntegrator: Cint 20 pF from vi to x, Cv 10 pF vi to vss; GmN too small -> vi rises -> Vcn rises. RC hold (Rh ~95 k, Ch 5 pF) -> vcn.\nThe replica's Vcp is the P loop's output: its P-OTAs are off here (v2 above vref, v1 at vref), and with the tile's\nown Vcp the replica sits at the filter's bias; no extra pin, and the two loops barely interact."
    } else {
        set title "P-type SC tuning loop (ptune), thesis fig. 3.8: sets Vcp so that GmP = fclk Csc"
        set note "replica OTA v1 = vref, v2 = vb = vref - 0.4 V: only the P-OTA of the v2 half conducts and sinks GmP Vb from x;\nCsc (1 pF) brings Csc Vb into x each period (ph1: vb | vref, ph2: vref | x) = fclk Csc Vb.\nIntegrator: Cint 20 pF from vi to x, Cv 10 pF vi to vss; GmP too small -> vi falls -> Vcp falls. RC hold (Rh ~95 k, Ch 5 pF) -> vcp.\nThe replica's Vcn is the N loop's output: its N-OTAs are off here (v2 below vref, v1 at vref)."
    }
    sheet -700 $title $note -420 [list {ipin ph1} {ipin ph1b} {ipin ph2} {ipin ph2b} {ipin vref} {ipin vb} {ipin nb} \
        [list ipin $other] [list opin $own] {iopin vdd} {iopin vss}]
    inst ota/ota.sym xrep 360 -180 [dict create v1 vref v2 vb vref vref vcn vcn vcp vcp out x vdd vdd vss vss]
    # switched capacitor: cl (left plate), cr (right plate)
    inst tuning/tgate.sym xs1 360 140 {a vb b cl en ph1 enb ph1b vdd vdd vss vss}
    inst tuning/tgate.sym xs2 360 360 {a vref b cl en ph2 enb ph2b vdd vdd vss vss}
    cap Csc 620 240 [sz csc] cl cr
    inst tuning/tgate.sym xs3 880 140 {a cr b vref en ph1 enb ph1b vdd vdd vss vss}
    inst tuning/tgate.sym xs4 880 360 {a cr b x en ph2 enb ph2b vdd vdd vss vss}
    # integrator and hold
    inst tuning/opamp.sym xop 1200 -180 {inn x inp vref out vi nb nb vdd vdd vss vss}
    cap Cint 1200 60 [sz cint] vi x
    # charge reservoir at the integrator output: the 0.2 pC packet drawn through Cint at the
    # start of ph2 comes from Cv, not from the amplifier's (slow) output stage
    cap Cv 1320 60 [sz cvi] vi vss
    res Rh 1460 -180 {*}[sz hold_r] vi $own vss
    cap Ch 1460 60 [sz chold] $own vss
    write ${kind}tune.sch
}

# the loops' bias diode in a cell of its own (the core layout places it as an instance)
proc draw::nbias {} {
    global N
    sheet -300 "Bias diode (nbias)" "the tile's ibias (1 uA) sunk into MB sets nb, the bias of both integrating amplifiers" \
        -200 {{iopin ibias} {iopin vss}}
    fet MB $N 360 60 {*}[sz bias] {ibias ibias vss vss}
    write nbias.sch
}

proc draw::tuning {} {
    global N
    sheet -600 "Gm tuning (tuning): clock generator, N loop (Vcn), P loop (Vcp)" \
        "tile pins: clk (fclk square wave, 10 MHz for Gm = 10 uA/V), vref (0.9 V), vbn = vref + 0.4 V, vbp = vref - 0.4 V,\nibias (1 uA sunk into the bias diode MB: nb for both integrating amplifiers), vdd, vss; outputs vcn, vcp to the filter OTAs.\nEach loop's replica takes the other loop's output as its second control voltage." \
        -380 {{ipin clk} {ipin vref} {ipin vbn} {ipin vbp} {ipin ibias} {opin vcn} {opin vcp} {iopin vdd} {iopin vss}}
    inst tuning/clkgen.sym xclk 360 -100 {clk clk ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b vdd vdd vss vss}
    inst tuning/nbias.sym xb 360 260 {ibias ibias vss vss}
    set c {ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b vref vref nb ibias vdd vdd vss vss}
    inst tuning/ntune.sym xn 800 -200 [dict merge $c {vb vbn vcp vcp vcn vcn}]
    inst tuning/ptune.sym xp 800 260 [dict merge $c {vb vbp vcn vcn vcp vcp}]
    write tuning.sch
}

draw::symbols
draw::clkgen
draw::tgate
draw::opamp
draw::loop n
draw::loop p
draw::nbias
draw::tuning
