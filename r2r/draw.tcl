# Generator of the rail-to-rail OTA schematic and symbol (xschem 3.4.7): r2r/r2r.sch, r2r.sym.
# The generated files are committed; edit the sizes in r2r/sizes.tcl (or the nets below) and rerun:
#   tclsh r2r/draw.tcl
# Same style as ota/draw.tcl and tuning/draw.tcl (lib/xdraw.tcl primitives): kit devices in
# columns by function, every pin on a stub ending in a net label, ports in a column.
# Principle (the third-order thesis, Third-Order GM-C Filter with rail-to-rail input common-mode
# voltage, abstract): an NMOS pair and a level-shifted NMOS pair,
# here native devices sharing sources and drains per side (MA gate v, MB gate vb = v shifted up
# by a PMOS follower), resistor-degenerated (RDA/RDB, midpoint m; CDG across for phase lead); a
# common-mode detector on m (MQ1 against vref = r - Vgs(MRF), r = 1 uA x RV: the native follower
# makes the handover CM r whatever the native Vt) pulls vb down through RS as the
# input CM rises, handing the tails from MB to MA; folded drains (MP) into a pfet_01v8_lvt
# steering pair per side (MC gate vt to the output, MD gate vtr dumped: Gm tuning by current
# division), PMOS cascodes ME, NMOS cascoded mirror to out. Hand analysis: r2r/hand.tcl.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib xdraw.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval draw {
    variable dir [file dirname [file normalize [info script]]]
    namespace import ::xdraw::*
    # nets {D G S B} of every fet, {P M B} of every resistor, {top bottom} of every cap
    variable nets {
        MN0 {ib ib vss vss}      MN1 {pb ib vss vss}      MP0 {pb pb vdd vdd}
        MT1 {s1 ib vss vss}      MT2 {s2 ib vss vss}
        MA1 {d1 v1 s1 vss}       MA2 {d2 v2 s2 vss}       MB1 {d1 vb1 s1 vss}      MB2 {d2 vb2 s2 vss}
        MP1 {d1 pb vdd vdd}      MP2 {d2 pb vdd vdd}
        MC1 {e1 vt d1 vdd}       MD1 {vss vtr d1 vdd}     MC2 {e2 vt d2 vdd}       MD2 {vss vtr d2 vdd}
        ME1 {f1 vcp e1 vdd}      ME2 {out vcp e2 vdd}
        MM1C {f1 vcn g1 vss}     MM1 {g1 f1 vss vss}      MM2C {out vcn g2 vss}    MM2 {g2 f1 vss vss}
        MTR {vtr vtr vdd vdd}    MNR {vtr ib vss vss}
        MPC {vcp vcp vdd vdd}    MNC {vcp ib vss vss}
        MPN {vcn pb vdd vdd}     MNN {vcn vcn vss vss}
        MF1 {vss v1 vf1 vf1}     MF2 {vss v2 vf2 vf2}
        MS1 {vf1 pb vdd vdd}     MS2 {vf2 pb vdd vdd}
        MK1 {k1 ib vss vss}      MK2 {k2 ib vss vss}      MKC1 {vb1 vcn k1 vss}    MKC2 {vb2 vcn k2 vss}
        MQS1 {x1 qr vdd vdd}     MQS2 {x2 qr vdd vdd}     MQC1 {vb1 vcp x1 vdd}    MQC2 {vb2 vcp x2 vdd}
        MDT {cdet ib vss vss}    MQ1 {vdd m cdet vss}     MQR {qr vref cdet vss}   MQP {qr qr vdd vdd}
        MPV {r pb vdd vdd}       MRF {vdd r vref vss}     MRS {vref ib vss vss}
        RDA {s1 m vss}  RDB {m s2 vss}  RS1 {vf1 vb1 vss}  RS2 {vf2 vb2 vss}  RV {r vss vss}
        CDG {s1 s2}
    }
    # drawing columns (x) and the devices in each, top to bottom
    variable columns {
        300  {MP0 MN1 MN0 MPV RV MRF MRS}
        600  {MPC MNC MTR MNR MPN MNN}
        900  {MS1 MF1 RS1 MQS1 MQC1 MKC1 MK1}
        1200 {MS2 MF2 RS2 MQS2 MQC2 MKC2 MK2}
        1500 {MQP MQR MQ1 MDT}
        1800 {MP1 MA1 MB1 MT1 RDA CDG}
        2100 {MP2 MA2 MB2 MT2 RDB}
        2400 {MC1 MD1 ME1 MM1C MM1}
        2700 {MC2 MD2 ME2 MM2C MM2}
    }
}

proc draw::device {name x y} {
    variable nets
    set n [dict get $nets $name]
    foreach {nm model W L nf role} $r2r_sizes::fets {
        if {$nm eq $name} { fet $name $model $x $y $W $L $n 0 $nf; return }
    }
    foreach {nm W L role} $r2r_sizes::res {
        if {$nm eq $name} { res $name $x $y $W $L {*}$n; return }
    }
    foreach {nm w mf role} $r2r_sizes::caps {
        if {$nm eq $name} { mim $name $x $y $w $mf {*}$n; return }
    }
    error "no size for $name"
}

proc draw::r2r {} {
    variable columns
    sheet -560 "Rail-to-rail OTA (r2r): native pair + level-shifted native pair, CM handover, folded, Gm tuned by current division" \
        "Iout = Gm (v1 - v2) into out; Gm = w' 2/(Rdeg + 2/gm), w' set by vt against vtr (MC/MD). ib: 1 uA into MN0.\nLow CM: MB (gate vb = v + |Vgs(MF)|) carry the tails; the detector (MQ1 on the source midpoint m vs vref = r - Vgs(MRF))\npulls vb down through RS as the CM rises and hands the tails to MA at CM ~ r = 1 uA RV. Sizes: r2r/sizes.tcl; analysis: r2r/hand.tcl." \
        -300 {{ipin v1} {ipin v2} {opin out} {ipin vt} {ipin ib} {iopin vdd} {iopin vss}}
    foreach {x names} $columns {
        # each device at its own x (a step of 40 down the column): lib/xdraw.tcl joins a
        # bottom end to the next top end of the same net at the same x, which is only right for
        # devices stacked next to each other; labels connect the nets
        set y -200; set dx 0
        foreach nm $names { device $nm [expr {$x + $dx}] $y; incr y 200; incr dx 40 }
    }
    write r2r.sch
    boxsym r2r.sym "r2r" {{v1 in l} {v2 in l} {out out r} {vt in t} {ib in t} {vdd inout t} {vss inout b}} 160
}

xdraw::folder $draw::dir
draw::r2r
