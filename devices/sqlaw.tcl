# Square-law parameters of the kit MOSFETs, measured on the kit models (milestone one).
# Also lambda = gds/ID of a saturated mirror copy at |VDS| = VDD/2 (sets the OTA's Rout).
# Every device is diode connected (drain = gate, so always saturated) and swept in VGS.
# K' = mu*Cox and Vt come from the chord of sqrt(ID) between two current densities that
# bracket the overdrives the OTA uses (the square law is a chord, not a tangent, here).
# Also Vt at |VSB| = 0.45 V (the divider node of the N-gm cell sits near V/2).
# A device whose model is binned at discrete sizes only (the native nfet_03v3_nvt: W in
# {0.42 0.7 1 4 10} um, L in {0.5 0.6 0.8} um) carries its own W, lengths and sweep start
# in `bins`; the others use W, lengths and ro_lengths below.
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

# The binned devices run as a bench of their own (sqlaw_bins, sqlaw_bins_mc), so the default
# devices' decks, and their figures, stay those of the unbinned bench; their figures are
# then merged into sqlaw.res / sqlaw_mc.res, which is what the hand analyses read.
proc sqlaw::bench {name pts seeds} {
    set res [ngspice::run -block devices -name $name -circuit [circuit [group 0]] -control [control [group 0]] \
        -points $pts -seeds $seeds]
    set bd [group 1]
    if {![llength $bd]} { return $res }
    set rb [ngspice::run -block devices -name [string map {sqlaw sqlaw_bins} $name] -circuit [circuit $bd] \
        -control [control $bd] -points $pts -seeds $seeds]
    dict for {pt figs} $rb {
        dict for {k v} $figs {
            if {$k eq "__error__" && [dict exists $res $pt __error__]} continue
            dict set res $pt $k $v
        }
    }
    ngspice::save $res [file join $env::run devices sch $name.res]
    return $res
}

proc sqlaw::main {argv} {
    array set o {-set full -seeds 0}
    array set o $argv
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
