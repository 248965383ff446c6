# Generator of the wide-range OTA schematics and symbols (xschem 3.4.7):
#   ota/ncell.sch pcell.sch nota.sch pota.sch ota.sch  and their .sym files.
# The generated files are committed; edit the sizes here (or in xschem) and rerun:
#   tclsh ota/draw.tcl
# Style: kit devices placed in rows/columns, every pin on a short wire stub ending in a
# lab_pin net label; ipin/opin/iopin for the ports; a title text per sheet. The drawing
# primitives (fet, inst, ports, boxsym, write ...) are lib/xdraw.tcl's.
# Dummy devices: each matched group of ota/match.tcl gets its MDUM* devices (same model, W
# and L as the group's first real device, d = g = s = b on a rail) in a row at the sheet's
# foot (draw::dummies), so that the layout's dummies are in the LVS netlist too. Tied off
# (d = g = s = b), they are left out of the simulation netlists (lib/xschem.tcl proves that on
# each instance line; a dummy wired otherwise stops the simulation netlist).
# The project symbols are referenced as ota/<cell>.sym: xschem finds them when the project
# root is on XSCHEM_LIBRARY_PATH (lib/xschem.tcl adds it; in the GUI:
#   xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
#          --tcl "append XSCHEM_LIBRARY_PATH :[pwd]" ota/ota.sch   from the project root).

source [file join [file dirname [file dirname [file normalize [info script]]]] lib xdraw.tcl]
source [file join [file dirname [file normalize [info script]]] match.tcl]

namespace eval draw {
    variable dir [file dirname [file normalize [info script]]]
    namespace import ::xdraw::*
    namespace forget ::xdraw::fet ::xdraw::mim ::xdraw::inst ::xdraw::write
    # name -> {model W L} of the fets drawn on the current sheet
    variable sizes [dict create]
    # The design as drawn, per sheet: intended: cell -> NAME -> {model W L nf m} of every kit
    # device (dummies included); children: cell -> {INSTANCE subcell ...}. Sourced with
    # draw::dry set to 1 beforehand, the script fills these and writes nothing (no sheet, no
    # symbol): tests/cases/ota_netlist_test.tcl compares the committed schematics' netlists
    # with them, so a schematic edited away from this script fails there.
    variable intended [dict create]
    variable children [dict create]
    variable sheet [dict create]
    variable kids {}
    variable dry
    if {![info exists dry]} { set dry 0 }
}
proc draw::fet {name args} {
    variable sizes; variable sheet
    dict set sizes $name [list [lindex $args 0] [lindex $args 3] [lindex $args 4]]
    dict set sheet $name [list [lindex $args 0] [lindex $args 3] [lindex $args 4] \
        [expr {[llength $args] > 6 ? [lindex $args 6] : 1}] 1]
    ::xdraw::fet $name {*}$args
}
proc draw::mim {name x y w mf top bot} {
    variable sheet
    dict set sheet $name [list cap_mim_m3_1 $w $w 1 $mf]
    ::xdraw::mim $name $x $y $w $mf $top $bot
}
proc draw::inst {symfile name args} {
    variable kids
    lappend kids $name [file rootname [file tail $symfile]]
    ::xdraw::inst $symfile $name {*}$args
}
proc draw::write {file} {
    variable intended; variable children; variable sheet; variable kids; variable dry
    set cell [file rootname $file]
    dict set intended $cell $sheet
    dict set children $cell $kids
    set sheet [dict create]; set kids {}
    if {!$dry} { ::xdraw::write $file }
}
# the dummies of CELL's matched groups (ota/match.tcl), in a row at y = Y; NMOS on vss, PMOS
# on vdd (the other rail when the cell has only one: RAILS lists the cell's rails)
proc draw::dummies {cell y rails} {
    variable sizes
    set x 300
    foreach grp [dict get $match::groups $cell] {
        set real [lsearch -inline -not -glob $grp MDUM*]
        lassign [dict get $sizes $real] model W L
        set rail [expr {[string match p* $model] ? "vdd" : "vss"}]
        if {$rail ni $rails} { set rail [lindex $rails 0] }
        foreach d [lsearch -all -inline -glob $grp MDUM*] {
            fet $d $model $x $y $W $L [list $rail $rail $rail $rail]
            incr x 200
        }
    }
    set sizes [dict create]
}
xdraw::folder $draw::dir

# ---------------------------------------------------------------- symbols
proc draw::symbols {} {
    boxsym ncell.sym "N-gm cell" {{in in l} {ref in l} {a inout r} {b inout r} {vcn in t} {vss inout b}}
    boxsym pcell.sym "P-gm cell" {{in in l} {ref in l} {a inout r} {b inout r} {vcp in t} {vdd inout t}}
    boxsym nota.sym  N-OTA {{in in l} {ref in l} {vcn in t} {o inout r} {vdd inout t} {vss inout b}}
    boxsym pota.sym  P-OTA {{in in l} {ref in l} {vcp in t} {o inout r} {vdd inout t} {vss inout b}}
    # ota.sym: a triangle, pins v1 v2 vref vcn vcp out vdd vss (the subckt port order)
    set s [symheader]
    append s "L 4 -60 -80 -60 80 \{\}\nL 4 -60 80 80 0 \{\}\nL 4 80 0 -60 -80 \{\}\n"
    append s "L 4 -80 -40 -60 -40 \{\}\nL 4 -80 40 -60 40 \{\}\nL 4 -80 60 -60 60 \{\}\n"
    append s "L 4 80 0 100 0 \{\}\nL 4 -20 -80 -20 -57 \{\}\nL 4 20 -80 20 -23 \{\}\n"
    append s "L 4 0 -80 0 -46 \{\}\nL 4 0 46 0 80 \{\}\n"
    append s "B 5 -82.5 -42.5 -77.5 -37.5 \{name=v1 dir=in\}\n"
    append s "B 5 -82.5 37.5 -77.5 42.5 \{name=v2 dir=in\}\n"
    append s "B 5 -82.5 57.5 -77.5 62.5 \{name=vref dir=in\}\n"
    append s "B 5 -22.5 -82.5 -17.5 -77.5 \{name=vcn dir=in\}\n"
    append s "B 5 17.5 -82.5 22.5 -77.5 \{name=vcp dir=in\}\n"
    append s "B 5 97.5 -2.5 102.5 2.5 \{name=out dir=out\}\n"
    append s "B 5 -2.5 -82.5 2.5 -77.5 \{name=vdd dir=inout\}\n"
    append s "B 5 -2.5 77.5 2.5 82.5 \{name=vss dir=inout\}\n"
    append s "T \{-  v1\} -55 -48 0 0 0.2 0.2 \{\}\nT \{+  v2\} -55 32 0 0 0.2 0.2 \{\}\n"
    append s "T \{vref\} -55 52 0 0 0.15 0.15 \{\}\n"
    append s "T \{vcn\} -40 -100 0 0 0.15 0.15 \{\}\nT \{vdd\} -8 -100 0 0 0.15 0.15 \{\}\nT \{vcp\} 24 -100 0 0 0.15 0.15 \{\}\n"
    append s "T \{vss\} 4 70 0 0 0.15 0.15 \{\}\nT \{out\} 82 -14 0 0 0.15 0.15 \{\}\n"
    append s "T \{Gm\} -20 -10 0 0 0.3 0.3 \{\}\nT \{@name\} 30 40 0 0 0.2 0.2 \{\}\n"
    append s "T \{Iout = Gm (v2 - v1)\} -60 90 0 0 0.15 0.15 \{\}\n"
    save ota.sym $s
}

# ---------------------------------------------------------------- sheets
set NL nfet_01v8_lvt; set PL pfet_01v8_lvt; set N nfet_01v8; set P pfet_01v8
# rectifier and output mirrors (nfet_01v8/pfet_01v8): L = 1 um (at L = 4 um their gate
# capacitance at sub-uA idle currents gave ~46 deg of excess phase at 2.4 MHz and the filter
# oscillated); trickle sink MT: nfet_01v8 0.42/2.5 with its gate on ref, ~2 uA (see ota/hand.tcl)
set LM 1; set WMN 0.5; set WMP 1.5; set WT 0.42; set LT 2.5
# feed-forward capacitors of the P cell's dividers (CF1: in -> x1, CF4: ref -> x2; MIM, top
# plate on the divider node): x1 is the conductance divider gm1/(gm1 + gm1d) (~0.4) of the
# follower M1 over the diode M1d, with ~35 fF (devices; ~60 fF with the layout's wiring) to
# the rails: a pole at ~21 MHz at 27 C that falls to ~2.5 MHz at -40 C with the divider's
# subthreshold current. Cff sets the capacitive ratio equal to the conductive one (a
# compensated attenuator): the pole and the zero cancel at every temperature, because both
# conductances follow the same current. Sized on the extracted cell, whose x1 carries ~25 fF
# of wiring the schematic does not have: W 4.6 / 4.85 / 5.0 um gave phase_24 +0.98 / -0.01 /
# -0.61 deg at tt (ota/bench.tcl -view pex; 11.15 deg without CF); the schematic view reads
# ~-7 deg (over-compensated: it lacks that wiring).
set WCF 4.85

proc draw::ncell {} {
    global NL PL
    sheet -380 "N-gm cell (ncell)" \
        "Ia into a - Ib into b = Gm (in - ref)\nfollower M1/M4 over diode M1d/M4d: x = divided input\ncomposite M21+M22 (M51+M52) driven by the opposite divider" \
        -200 {{ipin in} {ipin ref} {ipin vcn} {iopin a} {iopin b} {iopin vss}}
    # left: input divider and composite into a
    fet M1  $NL 300 -120 0.42 4 {a in x1 x1}
    fet M1d $NL 300   80 0.92 1 {x1 x1 vss vss}
    fet M21 $NL 560 -120 3.7 1 {a vcn s2 s2}
    fet M22 $PL 560   80 17.8 1 {vss x2 s2 s2}
    # right: composite into b and reference divider (mirrored)
    fet M51 $NL 860 -120 3.7 1 {b vcn s5 s5} 1
    fet M52 $PL 860   80 17.8 1 {vss x1 s5 s5} 1
    fet M4  $NL 1120 -120 0.42 4 {b ref x2 x2} 1
    fet M4d $NL 1120   80 0.92 1 {x2 x2 vss vss} 1
    dummies ncell 340 vss
    write ncell.sch
}

proc draw::pcell {} {
    global NL PL
    sheet -380 "P-gm cell (pcell)" \
        "mirror image of the N-gm cell about the rails:\ncurrents out of a and b, Ia - Ib = Gm (ref - in)\ncomposite M21+M22 (M51+M52) driven by the opposite divider" \
        -200 {{ipin in} {ipin ref} {ipin vcp} {iopin a} {iopin b} {iopin vdd}}
    fet M1d $PL 300 -120 4.45 1 {x1 x1 vdd vdd}
    fet M1  $PL 300   80 0.97 2 {a in x1 x1}
    fet M22 $NL 560 -120 3.7 1 {vdd x2 s2 s2}
    fet M21 $PL 560   80 17.8 1 {a vcp s2 s2}
    fet M52 $NL 860 -120 3.7 1 {vdd x1 s5 s5} 1
    fet M51 $PL 860   80 17.8 1 {b vcp s5 s5} 1
    fet M4d $PL 1120 -120 4.45 1 {x2 x2 vdd vdd} 1
    fet M4  $PL 1120   80 0.97 2 {b ref x2 x2} 1
    mim CF1 1380 -120 $::WCF 1 x1 in
    mim CF4 1380   80 $::WCF 1 x2 ref
    dummies pcell 340 vdd
    write pcell.sch
}

proc draw::nota {} {
    global NL PL N P
    sheet -400 "N-OTA (nota): sinks Gm*max(0, in-ref) from o" \
        "ncell currents into a, b -> PMOS diodes MA, MB; copies MA2 (c), MB2 (d)\nMD/MD2 mirror d onto c; the excess at c, less the trickle MT (~2 uA, gate on ref),\nflows into the rectifier MN9, copied by MN10 at o: o sinks Gm*max(0, in-ref - T/Gm)" \
        -200 {{ipin in} {ipin ref} {ipin vcn} {iopin o} {iopin vdd} {iopin vss}}
    inst ota/ncell.sym xc 300 60 {in in ref ref a a b b vcn vcn vss vss}
    fet MA  $PL 560 -120 8 1 {a a vdd vdd}
    fet MA2 $PL 800 -120 8 1 {c a vdd vdd}
    fet MB2 $PL 1040 -120 8 1 {d b vdd vdd} 1
    fet MB  $PL 1280 -120 8 1 {b b vdd vdd} 1
    fet MN10 $N 560  140 $::WMN $::LM {o c vss vss}
    fet MN9  $N 800  140 $::WMN $::LM {c c vss vss}
    fet MD2  $N 1040 140 $::WMN $::LM {c d vss vss} 1
    fet MD   $N 1280 140 $::WMN $::LM {d d vss vss} 1
    fet MT   $N 1520 140 $::WT $::LT {c ref vss vss} 1
    dummies nota 400 {vdd vss}
    write nota.sch
}

proc draw::pota {} {
    global NL PL N P
    sheet -400 "P-OTA (pota): sources Gm*max(0, ref-in) into o" \
        "pcell currents out of a, b -> NMOS diodes MA, MB; copies MA2 (c), MB2 (d)\nMD/MD2 mirror d onto c; the deficit at c plus the trickle MT (~2 uA, gate on ref) is supplied\nby the rectifier MP9, copied by MP10 into o: o gets T + Gm*(ref-in) while that is positive" \
        -200 {{ipin in} {ipin ref} {ipin vcp} {iopin o} {iopin vdd} {iopin vss}}
    inst ota/pcell.sym xc 300 -100 {in in ref ref a a b b vcp vcp vdd vdd}
    fet MP10 $P 560 -120 $::WMP $::LM {o c vdd vdd}
    fet MP9  $P 800 -120 $::WMP $::LM {c c vdd vdd}
    fet MD2  $P 1040 -120 $::WMP $::LM {c d vdd vdd} 1
    fet MD   $P 1280 -120 $::WMP $::LM {d d vdd vdd} 1
    fet MT   $N 1520 140 $::WT $::LT {c ref vss vss} 1
    fet MA  $NL 560  140 2 1 {a a vss vss}
    fet MA2 $NL 800  140 2 1 {c a vss vss}
    fet MB2 $NL 1040 140 2 1 {d b vss vss} 1
    fet MB  $NL 1280 140 2 1 {b b vss vss} 1
    dummies pota 400 {vdd vss}
    write pota.sch
}

proc draw::ota {} {
    global N P
    sheet -460 "Wide-range OTA (ota): Iout out of pin out = Gm (v2 - v1)" \
        "v1 half: N-OTA and P-OTA sink / source straight at out\nv2 half: N-OTA output e turned round by the PMOS mirror ME/ME2, P-OTA output f by the NMOS mirror MF/MF2\nthe P-OTAs carry the trickle T at the signal ground; the v1 and v2 halves cancel it at out" \
        -260 {{ipin v1} {ipin v2} {ipin vref} {ipin vcn} {ipin vcp} {opin out} {iopin vdd} {iopin vss}}
    inst ota/nota.sym xn1 300 -160 {in v1 ref vref vcn vcn o out vdd vdd vss vss}
    inst ota/pota.sym xp1 300  160 {in v1 ref vref vcp vcp o out vdd vdd vss vss}
    inst ota/nota.sym xn2 700 -160 {in v2 ref vref vcn vcn o e vdd vdd vss vss}
    inst ota/pota.sym xp2 700  160 {in v2 ref vref vcp vcp o f vdd vdd vss vss}
    fet ME  $P 1000 -160 $::WMP $::LM {e e vdd vdd}
    fet ME2 $P 1220 -160 $::WMP $::LM {out e vdd vdd}
    fet MF  $N 1000  160 $::WMN $::LM {f f vss vss}
    fet MF2 $N 1220  160 $::WMN $::LM {out f vss vss}
    dummies ota 420 {vdd vss}
    write ota.sch
}

if {!$draw::dry} { draw::symbols }
draw::ncell
draw::pcell
draw::nota
draw::pota
draw::ota
