# r2r OTA datasheet: r2r/DATASHEET.md (spec check of the hand and schematic views, the thesis
# OTA side by side, per-point figures, known limits) and r2r/plots/*.png from the last runs of
# r2r/hand.tcl and r2r/bench.tcl ($env::run/r2r/{hand/hand.res,sch/r2r.res}) and, when present,
# ota/bench.tcl ($env::run/ota/sch/ota.res). No figure is typed here: numbers come from those
# results and the spec tables. Usage: tclsh r2r/datasheet.tcl ?-set ci|full?
source [file join [file dirname [file normalize [info script]]] .. lib datasheet.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib plot.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib unmet.tcl]
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] sizes.tcl]
array set o [env::opts {-set ci} $argv]
set t0 [clock milliseconds]
set resf [file join $env::run r2r sch r2r.res]
if {![file exists $resf]} { puts stderr "r2r/datasheet.tcl: no $resf: run r2r/bench.tcl -set $o(-set)"; exit 1 }
set R [ngspice::load $resf]
set here [file join $env::root r2r plots]; file mkdir $here
set d [file join $env::run r2r sch r2r]
set typ $corners::typical
set cms $r2r_bench::cms
proc g4 {v} { if {$v eq "-"} { return - }; format %.4g $v }
proc fig {res pt k {s 1}} { expr {[dict exists $res $pt $k] ? [dict get $res $pt $k]*$s : "-"} }
# the run's PVT points (in the set's order) and Monte Carlo seeds
set pts [lmap p [corners::set_of $o(-set)] { expr {[dict exists $R $p] ? $p : [continue]} }]
set seeds [lsort -dictionary [lmap p [dict keys $R] { expr {[string match *#s* $p] ? $p : [continue]} }]]
# ---- 2. spec check (spec::check, as lib/datasheet.tcl) and its per row x view summary
set log [file join $env::run r2r datasheet_check.log]
set spec::outcomes {}
set fh [open $log w]
lassign [spec::check [file join $env::root r2r spec.tcl] [file join $env::run r2r] {hand sch} $o(-set) $fh] np nf nm
close $fh
set fh [open $log]; set checktxt [string trimright [read $fh]]; close $fh
set rows $spec::rows
set sum [dict create]
foreach oc $spec::outcomes { lassign $oc row view kind pt st v; dict lappend sum "$row $view" [list $kind $pt $st $v] }
set md "| row | limit | requirement | view | min | typical | max | MC mean / sigma / worst (n) | PASS / FAIL / MISSING | worst margin |\n"
append md "|---|---|---|---|---|---|---|---|---|---|\n"
dict for {name r} $rows {
    foreach at [dict get $r -at] {
        set view [lindex [split $at :] 0]
        if {[info exists done($name,$view)]} continue
        set done($name,$view) 1
        set pv {}; set mv {}; set ty -; set c [dict create PASS 0 FAIL 0 MISSING 0]; set wm {}
        foreach e [expr {[dict exists $sum "$name $view"] ? [dict get $sum "$name $view"] : {}}] {
            lassign $e kind pt st v
            dict incr c $st
            if {$v eq "-"} continue
            lappend wm [spec::margin $r $v]
            if {$kind eq "mc"} { lappend mv $v } else { lappend pv $v }
            if {$kind eq "one" || $pt eq $typ} { set ty $v }
        }
        set mn -; set mx -; set m -
        if {[llength $pv] > 1} { set mn [g4 [tcl::mathfunc::min {*}$pv]]; set mx [g4 [tcl::mathfunc::max {*}$pv]] }
        set mc -
        if {[llength $mv] > 1} {
            set n [llength $mv]; set mu [expr {[tcl::mathop::+ {*}$mv] / $n}]
            set s 0; foreach v $mv { set s [expr {$s + ($v-$mu)**2}] }
            set worst [lindex [lsort -real -command [list spec::_bymargin $r] $mv] 0]
            set mc "[g4 $mu] / [format %.3g [expr {sqrt($s/($n-1))}]] / [g4 $worst] ($n)"
        }
        if {[llength $wm]} { set m [format %.3g [tcl::mathfunc::min {*}$wm]] }
        append md "| $name | [spec::limit_text $r] [dict get $r -unit] | [dict get $r -requirement] | $view | $mn | [g4 $ty] | $mx | $mc |\
            [join [dict values $c] { / }] | $m |\n"
    }
}
append md "\nRevised limits (the requirement's figure is in the table):\n\n"
dict for {name r} $rows { if {[dict get $r -revised] ne ""} { append md "- `$name`: [dict get $r -revised]\n" } }
# ---- 1. header
lassign [r2r_bench::target] gt gsrc
set net [file join $env::run netlist sub r2r.spice]; set pins $r2r_bench::pins; set t ""
if {[file exists $net]} { set fh [open $net]; set t [string map {"\n+" " "} [read $fh]]; close $fh }
if {[regexp -nocase -line {^\.subckt\s+r2r\s+(.*)$} $t -> p]} { set pins [lmap x $p { expr {[string match *=* $x] ? [continue] : $x} }] }
set pin [dict create v1 "input (+)" v2 "input (-)" out "current output: Iout = Gm (v1 - v2) into the node" \
    vt "tuning voltage (steering pair gates: Gm by current division)" \
    ib [format "bias current input, %.3g uA from vdd" [expr {$r2r_sizes::ib*1e6}]] vdd supply vss ground]
# where the figures come from: the stamps of the results read (the thesis OTA's when present)
set runs [datasheet::runs [concat [datasheet::results r2r {hand sch}] [list [file join $env::run ota sch ota.res]]]]
set head "# r2r datasheet\n\nRegenerated by `[stamp::command]` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]\n"
append head "(corner set `$o(-set)`: [join $pts {, }];\n"
append head "Monte Carlo seeds at $typ: [expr {[llength $seeds] ? [join [lmap s $seeds { lindex [split $s #] 1 }] {, }] : {none}}]; views hand, sch) from the\n"
append head "results of the runs listed under \"Runs\" (`make r2r-sch SET=$o(-set)` remakes them and this sheet), not `make test`'s\n"
append head "(CI checks every spec row at its CI points itself).\n"
append head "[dict get $runs head]\n\n"
append head "The rail-to-rail OTA of issue 13 (r2r/r2r.sch, drawn by r2r/draw.tcl from r2r/sizes.tcl; hand analysis
r2r/hand.tcl; bench r2r/bench.tcl), after the principle of the third-order thesis (Third-Order
GM-C Filter with rail-to-rail input common-mode voltage, abstract): per side a native NMOS input
device on the input and a native twin on the input shifted up by a PMOS source follower share
sources, tails and the resistor degeneration (RDA/RDB, CDG across). A common-mode
detector on the degeneration midpoint m, against vref, pulls the shifted gates down through RS
as the input CM rises, handing the tails over from the shifted pair (low CM) to the direct pair
(high CM), so Gm stays flat from rail to rail. The drains are folded into PMOS sources; a
steering pair per side divides the folded current between the output (gate vt) and a dump
(gate vtr), so vt tunes Gm by current division; PMOS cascodes and a cascoded NMOS mirror make
the output. The bench sets vt at each point for the Gm target [format %.4g [expr {$gt*1e6}]] uA/V ($gsrc).\n\n"
append head "Pins: `.subckt r2r [join $pins]`\n\n| pin | |\n|---|---|\n"
foreach p $pins { append head "| $p | [expr {[dict exists $pin $p] ? [dict get $pin $p] : {}}] |\n" }
# ---- 3. side by side with the thesis OTA at the CI points (figures and scales from both tables)
set otaf [file join $env::run ota sch ota.res]
set side "## Side by side with the thesis OTA (CI points, schematic)\n\n"
if {![file exists $otaf]} {
    append side "Thesis OTA: not run (no ota/sch/ota.res under the run root: `make ota-sch`).\n"
} else {
    set O [ngspice::load $otaf]
    set orows [spec::load [file join $env::root ota spec.tcl]]
    append side "| row | point | r2r | thesis OTA | r2r limit | thesis OTA limit |\n|---|---|---|---|---|---|\n"
    foreach {a b} {r2r.gm_typ ota.gm_typ r2r.eps_worst ota.eps_worst r2r.iq ota.iq r2r.gm_rout ota.gm_rout r2r.phase_24 ota.phase_24} {
        set ra [dict get $rows $a]; set rb [dict get $orows $b]
        foreach pt [corners::set_of ci] {
            set va [fig $R $pt [lindex [split [dict get $ra -meas sch] .] 1] [dict get $ra -scale]]
            set vb [fig $O $pt [lindex [split [dict get $rb -meas sch] .] 1] [dict get $rb -scale]]
            append side "| $a / $b ([dict get $ra -unit]) | $pt | [g4 $va] | [g4 $vb] | [spec::limit_text $ra] | [spec::limit_text $rb] |\n"
        }
    }
}
# ---- 4. plots (ngspice wrdata: a scale/value column pair per vector, so io = $2, eps = $4)
set plots {}
# more series than gnuplot's 8 line colours: the colours again, dashed (then dotted, ...)
proc addplot {png caption title xl yl series {extra ""}} {
    global plots here
    for {set k 9} {$k <= [llength $series]} {incr k} { set extra "set linetype $k lc [expr {($k-1)%8+1}] dt [expr {($k-1)/8%5+1}]\n$extra" }
    if {[plot::xy [file join $here $png] $title $xl $yl $series $extra] ne ""} { lappend plots [list plots/$png $caption] }
}
set i -1
set vi [lmap cm $cms { list [file join $d ${typ}_vi_cm[incr i].txt] {($1*1e3)} {($2*1e6)} "CM $cm V" }]
set eps [lmap s $vi { lreplace $s 2 2 4 }]
set elim [dict get $rows r2r.eps_worst -max]; set emax [fig $R $typ eps_worst]
set yr [expr {$emax ne "-" && $emax > 5*$elim ? "set yrange \[0:[expr {5*$elim}]\]" : "set yrange \[0:*\]"}]
addplot vi.png "V-I at the input CMs, $typ" "r2r V-I: Iout vs V1-V2, $typ" "V1-V2 (mV)" "Iout (uA)" $vi
addplot eps.png "Linearity error at the input CMs, $typ (limit dashed)" "r2r linearity error (eq. 2.33), $typ" "V1-V2 (mV)" "|eps| (%)" $eps \
    "$yr\nset arrow from graph 0, first $elim to graph 1, first $elim nohead dt 2"
set gr [dict get $rows r2r.gm_typ]; set gs [dict get $gr -scale]
set gdir [file join $env::run r2r datasheet]; file mkdir $gdir
set gser {}
foreach pt $pts {
    set f [file join $gdir gmcm_$pt.txt]; set fh [open $f w]; set i 0; set nn 0
    foreach cm $cms { if {[dict exists $R $pt gm_cm$i]} { puts $fh "$cm [expr {[dict get $R $pt gm_cm$i]*$gs}]"; incr nn }; incr i }
    close $fh
    if {$nn} { lappend gser [list $f 1 2 $pt] }
}
set ex ""
foreach l [list [dict get $gr -min] [dict get $gr -max]] { if {$l ne ""} { append ex "set arrow from graph 0, first $l to graph 1, first $l nohead dt 2\n" } }
append ex "set yrange \[[expr {[dict get $gr -min] eq "" ? "*" : "*<[dict get $gr -min]"}]:[expr {[dict get $gr -max] eq "" ? "*" : "[dict get $gr -max]<*"}]\]\n"
if {[llength $gser] > 9} { append ex "set key font ',6' spacing 0.6\n" }
addplot gmcm.png "Gm vs input CM at every PVT point of the run (r2r.gm_typ limits dashed)" "r2r Gm(0) vs input CM" "input CM (V)" "Gm ([dict get $gr -unit])" $gser $ex
set tser [lmap pt $pts { list [file join $d ${pt}_tune.txt] 1 "(\$2*$gs)" $pt }]
set ex "set arrow from graph 0, first [expr {$gt*$gs}] to graph 1, first [expr {$gt*$gs}] nohead\n"
foreach l [list [dict get $rows r2r.tune_lo -max] [dict get $rows r2r.tune_hi -min]] { append ex "set arrow from graph 0, first [expr {$l*$gt*$gs}] to graph 1, first [expr {$l*$gt*$gs}] nohead dt 2\n" }
if {[llength $tser] > 9} { append ex "set key font ',6' spacing 0.6\n" }
addplot tune.png "Chord Gm at CM VDD/2 vs vt at every PVT point (target solid, r2r.tune_lo/tune_hi limits dashed)" "r2r tuning: chord Gm vs vt" "vt (V)" "Gm ([dict get $gr -unit])" $tser $ex
set hs {}
foreach cm $r2r_bench::holdcms {
    set i [lsearch -real $cms $cm]
    lappend hs [list [file join $d ${typ}_hold1_cm$i.txt] 1 {($2*1e6)} "v2 held at $cm V, v1 swept"]
    lappend hs [list [file join $d ${typ}_hold2_cm$i.txt] 1 {($2*1e6)} "v1 held at $cm V, v2 swept"]
}
addplot hold.png "One input held, the other swept rail to rail, $typ" "r2r: one input held at CM, the other swept" "swept input (V)" "Iout (uA)" $hs
# ---- 5. per-point figures (units and scales of the spec rows that read them)
set keys {vt gm eps_worst gmcm_dev tune_lo tune_hi iq gm_rout phase_24 offset thd}
set un [dict create vt {1 V} offset {1e3 mV}]
dict for {name r} $rows {
    set m [expr {[dict exists $r -meas sch] ? [dict get $r -meas sch] : ""}]
    if {[string match r2r.* $m]} { dict set un [string range $m 4 end] [list [dict get $r -scale] [dict get $r -unit]] }
}
set pp "## Figures per point (r2r/bench.tcl)\n\n| point | [join [lmap k $keys { lassign [dict get $un $k] s u; set _ "$k ($u)" }] { | }] |\n"
append pp "|---|[string repeat ---| [llength $keys]]\n"
foreach pt [concat $pts $seeds] {
    append pp "| $pt | [join [lmap k $keys { g4 [fig $R $pt $k [lindex [dict get $un $k] 0]] }] { | }] |\n"
    if {[dict exists $R $pt __error__]} { append pp "| | error: [dict get $R $pt __error__] |\n" }
}
# ---- 6. known limits: failing or missing rows with the measured value, and whether unmet.tcl lists them
# which entry of the list holds KEY {row view point}: unmet (CI points), fullrun (off them), or none
proc listed {ent k} {
    if {[dict exists $ent $k]} { return "yes (unmet)" }
    lassign $k row view pt
    foreach p [expr {$pt eq "mc" ? [spec::points full mc] : [list $pt]}] {
        if {[unmet::fullcover $row $view $p] ne ""} { return "yes (fullrun)" }
    }
    return no
}
lassign [unmet::load [file join $env::root unmet.tcl]] ent -
set kl "## Known limits\n\nRows that fail (or have no figure) in this run, with the measured value; the reasons live in\n"
append kl "\[unmet.tcl\](../unmet.tcl): an `unmet` entry at a CI point, a `fullrun` entry off them (the gate judges this sheet's\nfigures against those).\n\n"
set nk 0
dict for {rv es} $sum {
    lassign $rv name view
    set r [dict get $rows $name]; set bad {}; set mc [dict create PASS 0 FAIL 0 MISSING 0]; set mcw -
    foreach e $es {
        lassign $e kind pt st v
        if {$kind eq "mc"} {
            dict incr mc $st
            if {$st eq "FAIL" && ($mcw eq "-" || [spec::margin $r $v] < [spec::margin $r $mcw])} { set mcw $v }
        } elseif {$st ne "PASS"} { lappend bad [list $pt $v] }
    }
    dict with mc {
        if {$FAIL + $MISSING} { lappend bad [list "mc: $FAIL fail, $MISSING no figure of [expr {$PASS+$FAIL+$MISSING}] seeds (worst)" $mcw] }
    }
    foreach b $bad {
        lassign $b pt v
        if {!$nk} { append kl "| row | view | point | measured | limit | in unmet.tcl |\n|---|---|---|---|---|---|\n" }
        set k [list $name $view [expr {[string match mc* $pt] ? "mc" : $pt}]]
        append kl "| $name | $view | $pt | [expr {$v eq "-" ? "no figure" : "[g4 $v] [dict get $r -unit]"}] | [spec::limit_text $r] [dict get $r -unit] | [listed $ent $k] |\n"
        incr nk
    }
}
if {!$nk} { append kl "None: every row passes in this run.\n" }
# ---- the sheet
set out "$head\n## Specification check ($np PASS, $nf FAIL, $nm MISSING)\n\n$md\n### Every point\n\n```\n$checktxt\n```\n\n"
append out "[datasheet::coverage r2r {hand sch}]\n$side\n## Plots\n"
foreach pl $plots { lassign $pl png cap; append out "\n### $cap\n\n!\[$cap\]($png)\n" }
append out "\n$pp\n$kl\n[dict get $runs table]"
set fh [open [file join $env::root r2r DATASHEET.md] w]; puts -nonewline $fh $out; close $fh
puts [format "r2r/DATASHEET.md written (%d PASS, %d FAIL, %d MISSING; %d plots) in %.1f s" $np $nf $nm [llength $plots] [expr {([clock milliseconds] - $t0)/1000.0}]]
