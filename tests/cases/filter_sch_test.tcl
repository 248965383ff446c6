# Filter schematic: filter/filter.sch netlists in both modes (simulation as a .subckt, and
# LVS), the flattened device counts (LVS: the OTA instances x the MOSFETs of ota/ota.sch's own
# LVS netlist, dummies included; simulation: the LVS count less the tied-off devices found in
# the LVS netlist, which lib/xschem.tcl leaves out of simulation netlists, and those are the
# OTAs' MDUM* dummies; the MIM unit cells, each cap with the hand analysis's unit count), no
# ideal element inside the filter, and the AC bench at
# typical reports every figure the spec table reads (values may fail the spec: the OTA is
# known to be far from it). Planted fault: a netlist copy with OTA4's inputs swapped must
# move the response (gain by > 1 dB, f3db by > 10 %, ripple or stop by > 3 dB).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need sch_filter
source [file join $root lib xschem.tcl]
source [file join $root filter bench.tcl]

set out [test::dir filter_sch]

# unit counts from the hand analysis (stage hand)
set hres [file join $env::run filter hand hand.res]
set units [dict create]
dict for {k v} [dict get [ngspice::load $hres] hand] {
    if {[regexp {^gmc\.(C\w+)_units$} $k -> c]} { dict set units [string tolower x$c] $v }
}
test::ok "hand analysis gives 7 capacitor unit counts" [expr {[dict size $units] == 7}] $units
# plus the capacitor array's dummy units (CD, both plates on vss), counted in filter/caparray.sch
set fh [open [file join $root filter caparray.sch]]; set ctxt [read $fh]; close $fh
test::ok "caparray.sch has its dummy capacitor CD" [regexp {name=CD [^\n]*MF=(\d+)} $ctxt -> ndummy]
dict set units xcd $ndummy

# MOSFETs per model of one OTA: ota/ota.sch's own LVS netlist (dummies included)
proc mosfets {devs} {
    set c [dict create]
    foreach d $devs { if {[dict get $d model] ne "cap_mim_m3_1"} { dict incr c [dict get $d model] [dict get $d m] } }
    return $c
}
set ota [mosfets [xschem::devices [xschem::netlist [file join $root ota ota.sch] [file join $out ota_lvs] 1]]]
set nota_mos 0; dict for {k v} $ota { incr nota_mos $v }
set nets {}
set tied {}
foreach {mode lvs} {lvs 1 sim sub} {
    set ok [expr {![catch {xschem::netlist [file join $root filter filter.sch] [file join $out $mode] $lvs} net]}]
    test::ok "filter.sch netlists ($mode)" $ok $net
    if {!$ok} continue
    dict set nets $mode $net
    set fh [open $net]; set txt [read $fh]; close $fh
    test::ok "$mode: .subckt filter with pins in out vref vcn vcp vdd vss" \
        [regexp -line {^\.subckt filter in out vref vcn vcp vdd vss$} $txt]
    set devs [xschem::devices $net filter]
    set mos [dict create]; set caps [dict create]; set otacaps [dict create]; set paths {}
    foreach d $devs {
        set m [dict get $d model]
        if {$m eq "cap_mim_m3_1"} {
            # the OTAs' own MIMs (the P cells' divider feed-forward caps CF1/CF4) apart
            if {[string match xota* [dict get $d path]]} { dict set otacaps [dict get $d path] [dict get $d m] } else {
                dict set caps [dict get $d path] [dict get $d m] }
            continue
        }
        dict incr mos $m [dict get $d m]; lappend paths [dict get $d path]
    }
    set nmos [llength $paths]
    if {$mode eq "lvs"} {
        # the OTA instances, and the tied-off devices (left out of the simulation netlist)
        set notas [llength [lsort -unique [lmap p $paths {lindex [split $p .] 0}]]]
        set want [dict map {k v} $ota {expr {$notas * $v}}]
        set tied [lsort [lmap d [xschem::tiedoff $devs] {dict get $d path}]]
        set lvspaths [lsort $paths]
        set dum [lsort [lmap p $paths {expr {[string match xmdum* [lindex [split $p .] end]] ? $p : [continue]}}]]
        test::ok "lvs: $nmos MOSFETs = $notas OTAs x $nota_mos (ota/ota.sch's LVS netlist)" [expr {$nmos == $notas * $nota_mos}]
        test::ok "lvs: the [llength $tied] tied-off MOSFETs are the OTAs' [llength $dum] MDUM* dummies" \
            [expr {[llength $tied] > 0 && $tied eq $dum}]
    } else {
        if {![info exists lmos]} { test::ok "sim: counted against the lvs netlist" 0 "no lvs netlist"; continue }
        set want $lmos
        foreach p $tied { dict incr want [dict get $lmodel $p] -1 }
        set keep [lmap p $lvspaths {expr {$p in $tied ? [continue] : $p}}]
        test::ok "sim: $nmos MOSFETs = lvs [llength $lvspaths] - [llength $tied] tied-off, the same paths" \
            [expr {$nmos == [llength $lvspaths] - [llength $tied] && [lsort $paths] eq $keep}]
    }
    test::ok "$mode: MOSFETs per model [lsort -stride 2 $mos]" \
        [expr {[lsort -stride 2 $mos] eq [lsort -stride 2 $want]}] "want [lsort -stride 2 $want]"
    if {$mode eq "lvs"} {
        set lmos $mos
        set lmodel [dict create]
        foreach d $devs { dict set lmodel [dict get $d path] [dict get $d model] }
    }
    set nu 0; dict for {k v} $caps { incr nu $v }
    test::ok "$mode: 7 MIM caps + the dummies, $nu unit cells, each with its hand (or array) unit count" \
        [expr {[lsort -stride 2 $caps] eq [lsort -stride 2 $units]}] "got $caps want $units"
    set ncf [llength [lsearch -all -regexp [dict keys $otacaps] {^xota[1-7]\.xp[12]\.xc\.xcf[14]$}]]
    test::ok "$mode: 7 OTAs x 2 P cells x 2 feed-forward MIMs (CF1, CF4), one unit each" \
        [expr {$ncf == 28 && [dict size $otacaps] == 28 && [lsort -unique [dict values $otacaps]] eq {1}}] $otacaps
    set bad [xschem::ideal $net]
    test::ok "$mode: no ideal element (V I E G F H B C R) inside the filter" [expr {![llength $bad]}] $bad
}

# AC bench at typical: the run's (stage sch_filter, tuned with the OTA bench's Vcn/Vcp)
set tune [filter_bench::tuning sch]
test::ok "Vcn, Vcp known at typical" [dict exists $tune $corners::typical]
lassign [filter_bench::ratios] rfp rfs
set typ [list $corners::typical]
set figs {gain_pb phase_pb f3db ripple stop}
set f {}
if {[dict exists $nets sim]} {
    set net [dict get $nets sim]
    set f [dict get [ngspice::load [file join $env::run filter sch ac.res]] $corners::typical]
    foreach k $figs {
        test::ok "typical: figure $k reported ([expr {[dict exists $f $k] ? [dict get $f $k] : "-"}])" [dict exists $f $k]
    }
    test::ok "typical: gain_pb within 1 dB of -6 dB" [expr {[dict exists $f gain_pb] && abs([dict get $f gain_pb] + 6.02) < 1.0}]
    test::ok "typical: non-inverting (|phase at 100 kHz| < 90 deg)" [expr {[dict exists $f phase_pb] && abs([dict get $f phase_pb]) < 90}]

    # planted fault: OTA4's inputs (v1, v2 = the first two nodes) swapped in a copy
    set fh [open $net]; set txt [read $fh]; close $fh
    set n 0
    set lines [lmap l [split $txt \n] {
        if {[regexp -nocase {^(xota4)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> nm a b rest]} { incr n; set l "$nm $b $a $rest" }
        set l
    }]
    set bad [file join $out filter_ota4_swapped.spice]
    set fh [open $bad w]; puts $fh [join $lines \n]; close $fh
    test::ok "fault planted: OTA4 inputs swapped in the netlist copy" [expr {$n == 1}]
    set g [dict get [filter_bench::bench ac_fault $bad $typ {} $tune $rfp $rfs tests 0] $corners::typical]
    # a figure counts only where both runs report it (a fault that only loses figures, a
    # broken deck, must not pass): gain by > 1 dB, f3db by > 10 %, ripple or stopband by > 3 dB
    set moved 0; set why {}
    foreach {k lim rel} {gain_pb 1.0 0 f3db 0.1 1 ripple 3.0 0 stop 3.0 0} {
        if {![dict exists $f $k] || ![dict exists $g $k]} { lappend why "$k -"; continue }
        set a [dict get $f $k]; set b [dict get $g $k]
        set d [expr {$rel ? abs($b / $a - 1) : abs($b - $a)}]
        if {$d > $lim} { set moved 1 }
        lappend why [format "%s %.4g -> %.4g" $k $a $b]
    }
    set why [join $why {, }]
    test::ok "planted fault moves the response ($why)" $moved
}
test::done
