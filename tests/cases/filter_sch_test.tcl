# Filter schematic: filter/filter.sch netlists in both modes (simulation as a .subckt, and
# LVS), the flattened device counts (7 OTAs x 124 MOSFETs, dummies included + the MIM unit cells, each cap with
# the hand analysis's unit count), no ideal element inside the filter, and the AC bench at
# typical reports every figure the spec table reads (values may fail the spec: the OTA is
# known to be far from it). Planted fault: a netlist copy with OTA4's inputs swapped must
# move the response (gain by > 1 dB, f3db by > 10 %, ripple or stop by > 3 dB).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
test::need_filter_hand
source [file join $root lib xschem.tcl]
source [file join $root filter bench.tcl]

set t0 [clock milliseconds]
set out [file join $root run test filter_sch]
file delete -force $out
file mkdir $out

# unit counts from the hand analysis (run it if its results are missing)
set hres [file join $root run filter hand hand.res]
if {![file exists $hres]} { exec tclsh [file join $root filter hand.tcl] -point hand -out $hres }
set units [dict create]
dict for {k v} [dict get [ngspice::load $hres] hand] {
    if {[regexp {^gmc\.(C\w+)_units$} $k -> c]} { dict set units [string tolower x$c] $v }
}
test::ok "hand analysis gives 7 capacitor unit counts" [expr {[dict size $units] == 7}] $units
# plus the capacitor array's dummy units (CD, both plates on vss), counted in filter/caparray.sch
set fh [open [file join $root filter caparray.sch]]; set ctxt [read $fh]; close $fh
test::ok "caparray.sch has its dummy capacitor CD" [regexp {name=CD [^\n]*MF=(\d+)} $ctxt -> ndummy]
dict set units xcd $ndummy

set want [dict create nfet_01v8_lvt [expr {7*44}] pfet_01v8_lvt [expr {7*44}] nfet_01v8 [expr {7*20}] pfet_01v8 [expr {7*16}]]
set nets {}
foreach {mode lvs} {sim sub lvs 1} {
    set ok [expr {![catch {xschem::netlist [file join $root filter filter.sch] [file join $out $mode] $lvs} net]}]
    test::ok "filter.sch netlists ($mode)" $ok $net
    if {!$ok} continue
    dict set nets $mode $net
    set fh [open $net]; set txt [read $fh]; close $fh
    test::ok "$mode: .subckt filter with pins in out vref vcn vcp vdd vss" \
        [regexp -line {^\.subckt filter in out vref vcn vcp vdd vss$} $txt]
    set devs [xschem::devices $net filter]
    set mos [dict create]; set caps [dict create]; set otacaps [dict create]; set nmos 0
    foreach d $devs {
        set m [dict get $d model]
        if {$m eq "cap_mim_m3_1"} {
            # the OTAs' own MIMs (the P cells' divider feed-forward caps CF1/CF4) apart
            if {[string match xota* [dict get $d path]]} { dict set otacaps [dict get $d path] [dict get $d m] } else {
                dict set caps [dict get $d path] [dict get $d m] }
            continue
        }
        dict incr mos $m [dict get $d m]; incr nmos
    }
    test::ok "$mode: $nmos MOSFETs = 7 x 124" [expr {$nmos == 868}]
    test::ok "$mode: MOSFETs per model [lsort -stride 2 $mos]" \
        [expr {[lsort -stride 2 $mos] eq [lsort -stride 2 $want]}] "want [lsort -stride 2 $want]"
    set nu 0; dict for {k v} $caps { incr nu $v }
    test::ok "$mode: 7 MIM caps + the dummies, $nu unit cells, each with its hand (or array) unit count" \
        [expr {[lsort -stride 2 $caps] eq [lsort -stride 2 $units]}] "got $caps want $units"
    set ncf [llength [lsearch -all -regexp [dict keys $otacaps] {^xota[1-7]\.xp[12]\.xc\.xcf[14]$}]]
    test::ok "$mode: 7 OTAs x 2 P cells x 2 feed-forward MIMs (CF1, CF4), one unit each" \
        [expr {$ncf == 28 && [dict size $otacaps] == 28 && [lsort -unique [dict values $otacaps]] eq {1}}] $otacaps
    set bad [xschem::ideal $net]
    test::ok "$mode: no ideal element (V I E G F H B C R) inside the filter" [expr {![llength $bad]}] $bad
}

# AC bench at typical (tuning voltages from the OTA bench; if none, the OTA bench at typical)
set tune [filter_bench::tuning sch]
if {![dict exists $tune $corners::typical]} {
    source [file join $root ota bench.tcl]
    set onet [xschem::netlist [file join $root ota ota.sch] [file join $out ota] sub]
    set r [ota_bench::finish [ngspice::run -block tests -view sch -name filter_ota_typ \
        -circuit [ota_bench::circuit $onet] -control [ota_bench::control] -timeout 600]]
    set tune [dict create]
    dict for {pt f} $r { if {[dict exists $f vcn] && [dict exists $f vcp]} { dict set tune $pt [list [dict get $f vcn] [dict get $f vcp]] } }
}
test::ok "Vcn, Vcp known at typical" [dict exists $tune $corners::typical]
lassign [filter_bench::ratios] rfp rfs
set typ [list $corners::typical]
set figs {gain_pb phase_pb f3db ripple stop}
set f {}
if {[dict exists $nets sim]} {
    set net [dict get $nets sim]
    set f [dict get [filter_bench::bench ac $net $typ {} $tune $rfp $rfs test 0] $corners::typical]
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
    set g [dict get [filter_bench::bench ac $bad $typ {} $tune $rfp $rfs test_fault 0] $corners::typical]
    set moved 0; set why ""
    if {[dict exists $f gain_pb] && [dict exists $f f3db]} {
        if {![dict exists $g gain_pb] || ![dict exists $g f3db]} {
            set moved 1; set why "fault: figures missing"
        } else {
            set dg [expr {abs([dict get $g gain_pb] - [dict get $f gain_pb])}]
            set df [expr {abs([dict get $g f3db] / [dict get $f f3db] - 1)}]
            set dr [expr {abs([dict get $g ripple] - [dict get $f ripple])}]
            set ds [expr {abs([dict get $g stop] - [dict get $f stop])}]
            # gain by > 1 dB, f3db by > 10 %, ripple or stopband by > 3 dB
            set moved [expr {$dg > 1.0 || $df > 0.1 || $dr > 3.0 || $ds > 3.0}]
            set why [format "gain %.2f -> %.2f dB, f3db %.4g -> %.4g Hz, ripple %.2f -> %.2f dB, stop %.1f -> %.1f dB" \
                [dict get $f gain_pb] [dict get $g gain_pb] [dict get $f f3db] [dict get $g f3db] \
                [dict get $f ripple] [dict get $g ripple] [dict get $f stop] [dict get $g stop]]
        }
    }
    test::ok "planted fault moves the response ($why)" $moved
}
puts [format "  (%.1f s)" [expr {([clock milliseconds] - $t0) / 1000.0}]]
test::done
