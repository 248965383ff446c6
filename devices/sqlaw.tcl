# Square-law parameters of the kit MOSFETs, measured on the kit models (milestone one).
# Also lambda = gds/ID of a saturated mirror copy at |VDS| = VDD/2 (sets the OTA's Rout).
# Every device is diode connected (drain = gate, so always saturated) and swept in VGS.
# K' = mu*Cox and Vt come from the chord of sqrt(ID) between two current densities that
# bracket the overdrives the OTA uses (the square law is a chord, not a tangent, here).
# Also Vt at |VSB| = 0.45 V (the divider node of the N-gm cell sits near V/2).
# A device whose model is binned at discrete sizes only (the native nfet_03v3_nvt: W in
# {0.42 0.7 1 4 10} um, L in {0.5 0.6 0.8} um) carries its own W, lengths and sweep start
# in `bins`; the others use W, lengths and ro_lengths below.
# A third group (its own benches, sqlaw_extra / sqlaw_extra_mc and, for lamlo_*, sqlaw_lamlo /
# sqlaw_lamlo_mc, merged into sqlaw.res and sqlaw_mc.res like the binned one; the decks of the
# first two stay as they were) adds:
#   rval_high_po  R (ohm) of one sky130_fd_pr__res_high_po W 1 L 50 (heads included), 0.1 V across,
#                 both ends about 0.9 V (0.95 / 0.85 V), body at 0; in the MC run its spread over the
#                 seeds is the resistor's mismatch (the _mm sections vary body and head sheet R)
#   rsh_high_po   rval_high_po * W/L (ohm/square at W 1 L 50, heads included)
#   vcr_high_po   (R(1.0 V) - R(0.1 V)) / R(0.1 V), same resistor, ends 1.4 / 0.4 V, body at 0
#                 (the kit model's voltage-coefficient terms are commented out: it is ~1e-13)
#   n_<dev>       weak-inversion slope factor: dVGS/dln(ID) / (kT/q) between ID/(W/L) = 10 nA
#                 and 100 nA, |VDS| = 0.9 V, body at the source
#   vgs5u_<dev>   VGS (V; VSG for the pfet, as vt_*) at |ID| = 5 uA, |VDS| = 0.9 V, body at the
#                 source (the native nfet's is near 0 and may be negative)
# for <dev> nfet_03v3_nvt W 10 L 0.8 (one of its bins) and pfet_01v8_lvt W 5 L 1 (`extra` below).
# At 10..100 nA per square both are already towards moderate inversion: n is the slope over that
# range, not the deep-subthreshold limit (tt 27 C, 0.01..0.1 nA/sq: nvt 1.14, pfet_01v8_lvt 1.46).
#   lamlo_<dev>_L<L>_v<NN>[_d025]  gds/ID (1/V) of a mirror copy at low |VDS| = NN/100 V (0.10,
#                 0.20, 0.35, 0.50 and 0.90 V): as lam_*_bro, a diode at ID/(W/L) = 2 uA (no suffix)
#                 or 0.25 uA (_d025) sets VGS, the copy (body at the source) sits at |VDS| +-10 mV,
#                 gds/ID = (I(+) - I(-))/20 mV / their mean; ID is the copy's own (below its
#                 saturation voltage it carries less than the diode). For pfet_01v8_lvt W 20 L 1 and
#                 W 10 L 2, nfet_01v8 W 4 L 2, pfet_01v8 W 4 L 1 (`lamlo` below: the r2r OTA's output
#                 devices MC, ME, MM/MMC, MP per finger, which sit at 0.07..0.7 V and 0.25..2.7 uA per
#                 square, where gds/ID is up to ~250x lam_*_bro; at W 5 the lvt L 1 copy's is ~20 %
#                 higher than at W 20 near 0.2 V). At 0.9 V and 2 uA they give lam_*_bro within 10 %.
# The kit's subckt is res_high_po r0 r1 b with w, l, mult: its mult only scales the mismatch (the
# resistance stays that of one resistor); an instance's m=2 puts two in parallel.
# Usage: tclsh devices/sqlaw.tcl ?-set typ|ci|full? ?-seeds N?
source [file join [file dirname [info script]] .. lib ngspice.tcl]

namespace eval sqlaw {
    # device  polarity  {ID/(W/L) densities, A}
    variable devices {
        nfet_01v8     n {2.5e-6 10e-6}
        pfet_01v8     p {0.8e-6 3.2e-6}
        nfet_01v8_lvt n {2.5e-6 10e-6}
        pfet_01v8_lvt p {0.8e-6 3.2e-6}
        nfet_03v3_nvt n {2.5e-6 10e-6}
    }
    # per-device sizes for binned models: W, L list (Vt and K'), L list (lambda), VGS sweep start
    # (a native device conducts at VGS = 0, so its sweep starts below zero)
    variable bins {
        nfet_03v3_nvt {W 10 lengths {0.5 0.6 0.8} ro_lengths {0.5 0.8} vlo -0.5}
    }
    variable lengths {0.5 1 2}
    variable W 5.0
    variable vsb 0.45
    # output conductance: a mirror copy at |VDS| = 0.9 V (the signal ground), ID/(W/L) = 2 uA
    variable ro_lengths {1 2 4}
    variable ro_density 2e-6
    # the third group: weak inversion and VGS at 5 uA (device polarity W L), their ID/(W/L)
    # densities for n, |ID| for vgs5u, |VDS|, the VGS sweep; the high-po resistor's W and L;
    # the low-|VDS| copies (device polarity W L), their ID/(W/L) {A, figure suffix}, |VDS|, +-step
    variable extra {
        wi {nfet_03v3_nvt n 10 0.8 pfet_01v8_lvt p 5 1}
        wi_dens {10e-9 100e-9} vgs_id 5e-6 vds 0.9 sweep {-1.0 1.8 0.001}
        res_high_po {W 1 L 50}
        lamlo {pfet_01v8_lvt p 20 1 pfet_01v8_lvt p 10 2 nfet_01v8 n 4 2 pfet_01v8 p 4 1}
        lamlo_dens {2e-6 "" 0.25e-6 _d025} lamlo_vds {0.1 0.2 0.35 0.5 0.9} lamlo_dv 0.01
    }
}

# W, Vt/K' lengths, lambda lengths and sweep start of one device (its bins, or the defaults)
proc sqlaw::size {dev what} {
    variable bins; variable W; variable lengths; variable ro_lengths
    if {[dict exists $bins $dev $what]} { return [dict get $bins $dev $what] }
    switch -- $what { W { return $W } lengths { return $lengths } ro_lengths { return $ro_lengths } vlo { return 0.2 } }
}

# One diode-connected device per (type, L, VSB); its current through a 0 V ammeter.
proc sqlaw::circuit {devices} {
    variable vsb
    set c "Vdd vdd 0 {vdd}\nVgs gn 0 0.9\n"
    append c "* pfet gates follow VSG = v(gn)\nEgp vdd gp gn 0 1\n"
    append c "Vsbn sn 0 $vsb\nEgn2 gn2 sn gn 0 1\nVsbp sp vdd -$vsb\nEgp2 sp gp2 gn 0 1\n"
    foreach {dev pol dens} $devices {
        set W [size $dev W]
        foreach L [size $dev lengths] {
            foreach body {0 1} {
                set id [tag $dev $L $body]
                if {$pol eq "n"} {
                    set g [expr {$body ? "gn2" : "gn"}]; set s [expr {$body ? "sn" : "0"}]
                    append c "Vam_$id $g d_$id 0\nXM_$id d_$id $g $s 0 sky130_fd_pr__$dev W=$W L=$L\n"
                } else {
                    set g [expr {$body ? "gp2" : "gp"}]; set s [expr {$body ? "sp" : "vdd"}]
                    append c "Vam_$id d_$id $g 0\nXM_$id d_$id $g $s vdd sky130_fd_pr__$dev W=$W L=$L\n"
                }
            }
        }
    }
    variable ro_density
    append c "Vdr dr 0 0.9\nVdrp drp vdd -0.9\n"
    foreach {dev pol dens} $devices {
        set W [size $dev W]
        foreach L [size $dev ro_lengths] {
            set id [tag $dev $L ro]
            set i [expr {$ro_density * $W / $L}]
            if {$pol eq "n"} {
                append c "Ir_$id vdd g_$id $i\nXR_$id g_$id g_$id 0 0 sky130_fd_pr__$dev W=$W L=$L\n"
                append c "Vam_$id dr d_$id 0\nXM_$id d_$id g_$id 0 0 sky130_fd_pr__$dev W=$W L=$L\n"
            } else {
                append c "Ir_$id g_$id 0 $i\nXR_$id g_$id g_$id vdd vdd sky130_fd_pr__$dev W=$W L=$L\n"
                append c "Vam_$id d_$id drp 0\nXM_$id d_$id g_$id vdd vdd sky130_fd_pr__$dev W=$W L=$L\n"
            }
        }
    }
    return $c
}

proc sqlaw::tag {dev L body} { return [string map {. p} "${dev}_L${L}_b$body"] }

proc sqlaw::control {devices} {
    set c ""
    # one VGS sweep per sweep start (the default devices first, as before)
    set starts [lsort -unique -real -decreasing [lmap {dev pol dens} $devices {size $dev vlo}]]
    foreach vlo $starts {
    append c "dc vgs $vlo 1.8 0.005\n"
    foreach {dev pol dens} $devices {
        if {[size $dev vlo] != $vlo} continue
        set W [size $dev W]
        foreach L [size $dev lengths] {
            lassign $dens da db
            set ia [expr {$da * $W / $L}]; set ib [expr {$db * $W / $L}]
            foreach body {0 1} {
                set id [tag $dev $L $body]
                append c "meas dc va_$id find v(gn) when i(vam_$id)=$ia\n"
                append c "meas dc vb_$id find v(gn) when i(vam_$id)=$ib\n"
                append c "let sl_$id = (sqrt($ib)-sqrt($ia))/(vb_$id-va_$id)\n"
                append c "let vt_$id = va_$id - sqrt($ia)/sl_$id\n"
                append c "let kp_$id = 2*sl_$id*sl_$id*$L/$W\n"
                append c "echo @@R vt_$id \$&vt_$id\n"
                if {!$body} { append c "echo @@R kp_$id \$&kp_$id\n" }
            }
        }
    }
    }
    # lambda: both drain sources stepped by +-50 mV around 0.9 V
    variable ro_lengths
    append c "dc vdr 0.85 0.95 0.1 vdrp -0.95 -0.85 0.1\n"
    foreach {dev pol dens} $devices {
        foreach L [size $dev ro_lengths] {
            set id [tag $dev $L ro]
            if {$pol eq "n"} { set a 0; set b 1; set dv 0.1 } else { set a 0; set b 2; set dv 0.1 }
            append c "let lam_$id = abs((i(vam_$id)\[$b\]-i(vam_$id)\[$a\])/$dv/((i(vam_$id)\[$b\]+i(vam_$id)\[$a\])/2))\n"
            append c "echo @@R lam_$id \$&lam_$id\n"
        }
    }
    return $c
}

# The devices of one group: default-sized (binned 0) or binned (1).
proc sqlaw::group {binned} {
    variable devices; variable bins
    set out {}
    foreach {dev pol dens} $devices {
        if {[dict exists $bins $dev] == $binned} { lappend out $dev $pol $dens }
    }
    return $out
}

# The third group's circuit: the high-po resistor between ra and rb = 1.8 V - v(ra) (ends
# symmetric about 0.9 V), body at 0; one device per `wi` entry at |VDS| = 0.9 V, gate swept.
proc sqlaw::xcircuit {} {
    variable extra
    set rw [dict get $extra res_high_po W]; set rl [dict get $extra res_high_po L]
    set vds [dict get $extra vds]
    set c "Vdd vdd 0 {vdd}\n"
    append c "* res_high_po: v(rb) = 1.8 - v(ra)\nVra ra 0 0.95\nVrc rc 0 1.8\nErb rb 0 rc ra 1\n"
    append c "Vam_res ra ra1 0\nXR_res ra1 rb 0 sky130_fd_pr__res_high_po W=$rw L=$rl\n"
    append c "* weak inversion and VGS at 5 uA: pfet gates follow VSG = v(gw)\n"
    append c "Vgw gw 0 0\nEgwp vdd gwp gw 0 1\nVdw dw 0 $vds\nVdwp dwp vdd -$vds\n"
    foreach {dev pol W L} [dict get $extra wi] {
        set id [xtag $dev]
        if {$pol eq "n"} {
            append c "Vam_$id dw d_$id 0\nXM_$id d_$id gw 0 0 sky130_fd_pr__$dev W=$W L=$L\n"
        } else {
            append c "Vam_$id d_$id dwp 0\nXM_$id d_$id gwp vdd vdd sky130_fd_pr__$dev W=$W L=$L\n"
        }
    }
    return $c
}

proc sqlaw::xtag {dev} { return "wi_$dev" }

# low-|VDS| output conductance: per (device, L, density) a diode fed ID = density W/L, and per
# |VDS| two copies at |VDS| -+ dv off fixed drain sources (figure name, copy names below)
proc sqlaw::lamlo_name {dev L dtag v} { string map {. p} "lamlo_${dev}_L${L}_v[format %02d [expr {round($v*100)}]]$dtag" }
proc sqlaw::lamlo_circuit {} {
    variable extra
    set dv [dict get $extra lamlo_dv]
    set c "* low-|VDS| gds/ID: mirror copies off diodes at ID/(W/L)\n"
    set k 0
    foreach {dev pol W L} [dict get $extra lamlo] {
        foreach {dens dtag} [dict get $extra lamlo_dens] {
            set i [expr {$dens * $W / $L}]; set g lg$k
            if {$pol eq "n"} {
                append c "Il$k vdd $g $i\nXLD$k $g $g 0 0 sky130_fd_pr__$dev W=$W L=$L\n"
            } else {
                append c "Il$k $g 0 $i\nXLD$k $g $g vdd vdd sky130_fd_pr__$dev W=$W L=$L\n"
            }
            set j 0
            foreach v [dict get $extra lamlo_vds] {
                foreach s {m p} vd [list [expr {$v - $dv}] [expr {$v + $dv}]] {
                    set id l${k}_${j}$s
                    if {$pol eq "n"} {
                        append c "Vl$id dl$id 0 $vd\nXL$id dl$id $g 0 0 sky130_fd_pr__$dev W=$W L=$L\n"
                    } else {
                        append c "Vl$id dl$id vdd -$vd\nXL$id dl$id $g vdd vdd sky130_fd_pr__$dev W=$W L=$L\n"
                    }
                }
                incr j
            }
            incr k
        }
    }
    return $c
}
proc sqlaw::lamlo_control {} {
    variable extra
    set dv [dict get $extra lamlo_dv]
    set c "op\n"
    set k 0
    foreach {dev pol W L} [dict get $extra lamlo] {
        foreach {dens dtag} [dict get $extra lamlo_dens] {
            set j 0
            foreach v [dict get $extra lamlo_vds] {
                set a "i(vll${k}_${j}m)"; set b "i(vll${k}_${j}p)"; set n [lamlo_name $dev $L $dtag $v]
                append c "let $n = abs(($b-$a)/[expr {2*$dv}]/(($b+$a)/2))\necho @@R $n \$&$n\n"
                incr j
            }
            incr k
        }
    }
    return $c
}

proc sqlaw::xcontrol {} {
    variable extra
    set rw [dict get $extra res_high_po W]; set rl [dict get $extra res_high_po L]
    # 0.1 V (ra 0.95 V) and 1.0 V (ra 1.4 V) across
    set c "dc vra 0.95 1.4 0.45\n"
    append c "let r_lo = (v(ra)\[0\]-v(rb)\[0\])/i(vam_res)\[0\]\n"
    append c "let r_hi = (v(ra)\[1\]-v(rb)\[1\])/i(vam_res)\[1\]\n"
    append c "let rsh_high_po = r_lo*$rw/$rl\nlet vcr_high_po = (r_hi-r_lo)/r_lo\n"
    append c "echo @@R rval_high_po \$&r_lo\necho @@R rsh_high_po \$&rsh_high_po\necho @@R vcr_high_po \$&vcr_high_po\n"
    lassign [dict get $extra sweep] v0 v1 dv
    lassign [dict get $extra wi_dens] da db
    set iv [dict get $extra vgs_id]
    append c "dc vgw $v0 $v1 $dv\n"
    foreach {dev pol W L} [dict get $extra wi] {
        set id [xtag $dev]
        set ia [expr {$da * $W / $L}]; set ib [expr {$db * $W / $L}]
        append c "meas dc va_$id find v(gw) when i(vam_$id)=$ia\n"
        append c "meas dc vb_$id find v(gw) when i(vam_$id)=$ib\n"
        # kT/q at the point's temperature; ln(10) = 2.302585093
        append c "let n_$dev = (vb_$id-va_$id)/(2.302585093*8.617333262e-5*(%TEMP%+273.15))\n"
        append c "meas dc vgs5u_$dev find v(gw) when i(vam_$id)=$iv\n"
        append c "echo @@R n_$dev \$&n_$dev\necho @@R vgs5u_$dev \$&vgs5u_$dev\n"
    }
    return $c
}

# Merge the figures of another group's results into res, point by point (an error of the other
# group is kept unless the point already has one).
proc sqlaw::merge {res rb} {
    dict for {pt figs} $rb {
        dict for {k v} $figs {
            if {$k eq "__error__" && [dict exists $res $pt __error__]} continue
            dict set res $pt $k $v
        }
    }
    return $res
}

# The binned devices run as a bench of their own (sqlaw_bins, sqlaw_bins_mc), so the default
# devices' decks, and their figures, stay those of the unbinned bench; the third group likewise
# (sqlaw_extra, sqlaw_extra_mc; sqlaw_lamlo, sqlaw_lamlo_mc). Their figures are then merged into
# sqlaw.res / sqlaw_mc.res, which is what the hand analyses read.
proc sqlaw::bench {name pts seeds} {
    set res [ngspice::run -block devices -name $name -circuit [circuit [group 0]] -control [control [group 0]] \
        -points $pts -seeds $seeds]
    set bd [group 1]
    if {[llength $bd]} {
        set res [merge $res [ngspice::run -block devices -name [string map {sqlaw sqlaw_bins} $name] \
            -circuit [circuit $bd] -control [control $bd] -points $pts -seeds $seeds]]
    }
    set res [merge $res [ngspice::run -block devices -name [string map {sqlaw sqlaw_extra} $name] \
        -circuit [xcircuit] -control [xcontrol] -points $pts -seeds $seeds]]
    # the low-|VDS| copies in a deck of their own (an op only: in sqlaw_extra's 2801-point VGS
    # sweep they would make it ten times as long)
    set res [merge $res [ngspice::run -block devices -name [string map {sqlaw sqlaw_lamlo} $name] \
        -circuit "Vdd vdd 0 {vdd}\n[lamlo_circuit]" -control [lamlo_control] -points $pts -seeds $seeds]]
    ngspice::save $res [file join $env::run devices sch $name.res]
    return $res
}

proc sqlaw::main {argv} {
    array set o [env::opts {-set full -seeds 0} $argv]
    set pts [corners::set_of $o(-set)]
    set t0 [env::now]
    set res [bench sqlaw $pts {}]
    set t1 [env::now]
    puts "devices/sqlaw: [llength $pts] PVT points in [format %.1f [expr {($t1-$t0)/1000.0}]] s"
    if {$o(-seeds) > 0} {
        set seeds {}
        for {set k 1} {$k <= $o(-seeds)} {incr k} { lappend seeds $k }
        bench sqlaw_mc [corners::set_of typ] $seeds
        puts "devices/sqlaw: $o(-seeds) Monte Carlo seeds in [format %.1f [expr {([env::now]-$t1)/1000.0}]] s"
    }
    return $res
}

if {[info exists argv0] && [file tail $argv0] eq "sqlaw.tcl"} { sqlaw::main $argv }
