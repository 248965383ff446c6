# Writes docs/milestone1.md from the hand-analysis results and logs under run/ and the
# frozen spec tables. Every figure in it comes from a command of this repository:
# `make` (devices/sqlaw.tcl, ota/hand.tcl, filter/hand.tcl, tuning/hand.tcl, lib/check.tcl).
source [file join [file dirname [info script]] .. lib ngspice.tcl]
source [file join [file dirname [info script]] .. lib spec.tcl]

proc md_log {file} {
    if {![file exists $file]} { return "(missing: $file; run make)\n" }
    set f [open $file r]; set t [read $f]; close $f
    return "```\n[string trimright $t]\n```\n"
}

proc md_log_grep {file re} {
    if {![file exists $file]} { return "(missing: $file; run make)\n" }
    set f [open $file r]; set l [lsearch -all -inline -regexp [split [read $f] \n] $re]; close $f
    return "```\n[join $l \n]\n```\n"
}

# K', Vt over the 45 PVT points and the mismatch sigma of Vt at typical, per device.
proc device_table {} {
    set res [ngspice::load [file join $env::run devices sch sqlaw.res]]
    set mcf [file join $env::run devices sch sqlaw_mc.res]
    set mc [expr {[file exists $mcf] ? [ngspice::load $mcf] : {}}]
    set t "| device (W = 5 um) | L um | K' typ uA/V2 | K' min..max | Vt typ V | Vt min..max | dVt at VSB 0.45 V | sigma Vt (MC, n) |\n"
    append t "|---|---|---|---|---|---|---|---|\n"
    foreach dev {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
        foreach L {0.5 1 2} {
            set tag [string map {. p} ${dev}_L${L}_b0]; set tagb [string map {. p} ${dev}_L${L}_b1]
            set ks {}; set vs {}
            dict for {pt figs} $res { lappend ks [dict get $figs kp_$tag]; lappend vs [dict get $figs vt_$tag] }
            set typ [dict get $res $corners::typical]
            set mcv {}
            dict for {pt figs} $mc { if {[dict exists $figs vt_$tag]} { lappend mcv [dict get $figs vt_$tag] } }
            set sd "-"
            if {[llength $mcv] > 1} {
                set mu [expr {[tcl::mathop::+ {*}$mcv] / [llength $mcv]}]
                set s 0; foreach v $mcv { set s [expr {$s + ($v-$mu)**2}] }
                set sd [format "%.1f mV (%d)" [expr {1e3*sqrt($s/([llength $mcv]-1))}] [llength $mcv]]
            }
            append t [format "| %s | %s | %.1f | %.1f..%.1f | %.3f | %.3f..%.3f | %+.3f | %s |\n" $dev $L \
                [expr {1e6*[dict get $typ kp_$tag]}] [expr {1e6*[tcl::mathfunc::min {*}$ks]}] \
                [expr {1e6*[tcl::mathfunc::max {*}$ks]}] [dict get $typ vt_$tag] \
                [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs] \
                [expr {[dict get $typ vt_$tagb] - [dict get $typ vt_$tag]}] $sd]
        }
    }
    return $t
}

# The frozen table of a block: row, limit, requirement, revised/reason, where checked.
proc spec_table {block} {
    set rows [spec::load [file join $env::root $block spec.tcl]]
    set t "| row | limit | requirement | revised at milestone one (reason) | checked at |\n|---|---|---|---|---|\n"
    dict for {name r} $rows {
        set rev [dict get $r -revised]
        append t "| $name | [spec::limit_text $r] [dict get $r -unit] | [dict get $r -requirement] |\
            [expr {$rev eq "" ? "no (requirement's limit)" : "yes: $rev"}] | [join [dict get $r -at] {, }] |\n"
    }
    return $t
}

# What the runs showed for the requirement's rows: the hand view (spec::check on run/<block>/hand,
# the 45-point hand analyses) and the unmet list (unmet.tcl: every row x view x point that
# fails at the CI points of `make test`, with its reason; UNMET.md: that run's values).
source [file join [file dirname [info script]] .. lib unmet.tcl]
proc hand_outcomes {} {
    set spec::outcomes {}
    set rows [dict create]
    # the blocks the unmet gate checks (unmet.tcl's blocks line)
    unmet::load [file join $env::root unmet.tcl]
    if {![llength $unmet::blocklist]} { error "unmet.tcl names no blocks" }
    foreach b $unmet::blocklist {
        set tab [file join $env::root $b spec.tcl]
        set null [open /dev/null w]
        spec::check $tab [file join $env::run $b] {hand} full $null
        close $null
        set rows [dict merge $rows [spec::load $tab]]
    }
    set out [dict create]
    foreach o $spec::outcomes {
        lassign $o row view kind pt st v
        dict set out $row [list $st $v]
    }
    return [list $rows $out]
}
# UNMET.md: which run its values are from, and the list's entries it does not hold yet
proc unmet_run {entries} {
    set f [file join $env::root UNMET.md]
    if {![file exists $f]} { return "The list has no UNMET.md yet (`make test`, then `make unmet`, writes it with a run's values)." }
    set fh [open $f]; set t [read $fh]; close $fh
    set have {}
    foreach {- r v p} [regexp -all -inline -line {^\| (\S+) \| (\S+) \| (\S+) \| } $t] { lappend have [list $r $v $p] }
    set new [lmap k [dict keys $entries] { expr {$k in $have ? [continue] : [join $k " "]} }]
    # UNMET.md's header: "... on DATE from the results of `make test` ... from commit C" (the
    # commit its results' stamps name; lib/unmet.tcl -md)
    set run "a `make test` run whose commit UNMET.md does not name"
    if {[regexp {on (\d{4}-\d\d-\d\d) from the results} $t -> d] && [regexp {from commit ([0-9a-f]+(?:\+local)?)} $t -> c]} {
        set run "the `make test` run at commit $c (UNMET.md written $d)"
    }
    set txt "UNMET.md holds the measured values of $run"
    if {[llength $new]} { append txt "; [llength $new] entries were added after it and have their values there at the next `make unmet`: [join $new {, }]" }
    return "$txt."
}
# one cell: the hand verdict of each row with a hand view, or the unmet entries of the rows
proc hand_cell {rows hand names} {
    set l {}
    foreach n $names {
        if {![dict exists $rows $n]} { lappend l "$n: no such row"; continue }
        set r [dict get $rows $n]
        if {"hand:one" ni [dict get $r -at]} continue
        if {![dict exists $hand $n]} { lappend l "$n: no hand figure (run make hand)"; continue }
        lassign [dict get $hand $n] st v
        lappend l [format "%s %s %s (%s %s)" $n [spec::fmtv $r $v] [dict get $r -unit] $st "[spec::limit_text $r] [dict get $r -unit]"]
    }
    expr {[llength $l] ? [join $l "; "] : "no hand view"}
}
proc unmet_cell {rows entries names} {
    set l {}
    foreach n $names {
        set by [dict create]
        dict for {k why} $entries {
            lassign $k row view pt
            if {$row eq $n} { dict lappend by $view "$pt ($why)" }
        }
        set views [lsort -unique [lmap at [dict get [dict get $rows $n] -at] { lindex [split $at :] 0 }]]
        if {![dict size $by]} { lappend l "$n: no entry ([join $views {, }])"; continue }
        lappend l "$n fails: [join [lmap {v p} $by { string cat $v " " [join $p ", "] }] {; }]"
    }
    join $l ". "
}
# the requirement's rows: {requirement row} {requirement's figure} {spec rows}
proc requirement_table {} {
    lassign [hand_outcomes] rows hand
    lassign [unmet::load [file join $env::root unmet.tcl]] entries reasons
    set t "| requirement row | requirement's figure | hand analysis (`make hand`: each row's hand figure, verdict, limit) | `make test` at the CI points: entries of the unmet list (view point (reason)) |\n|---|---|---|---|\n"
    # supply: the entries at each CI point
    set sup {}
    foreach pt [corners::set_of ci] {
        set n [llength [lsearch -all -index 2 [dict keys $entries] $pt]]
        lappend sup "$pt: $n"
    }
    lappend sup "Monte Carlo (mc): [llength [lsearch -all -index 2 [dict keys $entries] mc]]"
    append t "| supply | 1.8 V | the hand analyses take their worst cases over 1.71, 1.80 and 1.89 V (ota/hand.tcl, r2r/hand.tcl tables) |\
        every row is checked at 1.80 V (tt 27 C), 1.71 V (ss 125 C) and 1.89 V (ff -40 C); the list holds [dict size $entries] row x view x point entries: [join $sup {, }] |\n"
    foreach {name fig rs} {
        cutoff "tunable 1.6-2.4 MHz by fclk" {filter.f3db_nom filter.fc_min filter.fc_max}
        "passband gain" "-6 dB" {filter.gain_pb}
        "Gm linearity" "+/-4 % over CM 0.2-1.6 V" {ota.eps_worst r2r.eps_worst}
        THD "< -40 dB at 1.4 Vpp diff, 100 kHz" {filter.thd r2r.thd}
        "power, filter + tuning" "<= 1.0 mW (thesis 0.75 mW)" {tuning.power r2r.power}
        "ripple, stopband" "(the prototype: Ap = 0.1 dB, As = 45 dB)" {filter.ripple filter.stopband}
        "dynamic range" "(publish)" {filter.dr}
    } {
        set lim [join [lmap n $rs { string cat $n " " [spec::limit_text [dict get $rows $n]] " " [dict get [dict get $rows $n] -unit] }] ", "]
        append t "| $name ($lim) | $fig | [hand_cell $rows $hand $rs] | [unmet_cell $rows $entries $rs] |\n"
    }
    append t "\nThe last column is the unmet list (unmet.tcl) with the views each row is checked in; the gate of\n"
    append t "`make test` fails on a failing row x view x point that is not on the list and on a listed one that\n"
    append t "passes, so while the gate passes, \"no entry\" means the row passes in those views at the CI\n"
    append t "points. [unmet_run $entries] The reasons of the entries above:\n\n"
    dict for {r tx} $reasons { if {[llength [lsearch -all [dict values $entries] $r]]} { append t "- **$r**: $tx\n" } }
    return $t
}

proc check_log {block} {
    set f [file join $env::run $block hand check.log]
    catch {exec [env::tclsh] [file join $env::root lib check.tcl] -block $block -views hand -set full > $f 2>@1}
    return [md_log $f]
}

# the runs the figures come from: the stamps of the hand-analysis and device results read
# (lib/stamp.tcl via lib/datasheet.tcl), never HEAD at the time this file is written
source [file join [file dirname [info script]] .. lib datasheet.tcl]
set runs [datasheet::runs [lsort [concat [glob -nocomplain -directory $env::run */hand/*.res] \
    [glob -nocomplain -directory [file join $env::run devices sch] *.res]]]]
set body [string map [list \
    @DEVICES@ [device_table] \
    @DRIVER@ [md_log_grep [file join $env::run devices sqlaw.log] {devices/sqlaw:|ngspice jobs}] \
    @NOISELOG@ [md_log [file join $env::run filter hand noise.log]] \
    @OTALOG@ [md_log [file join $env::run ota hand hand.log]] \
    @FILTERLOG@ [md_log [file join $env::run filter hand hand.log]] \
    @TUNINGLOG@ [md_log [file join $env::run tuning hand hand.log]] \
    @SPEC_OTA@ [spec_table ota] @SPEC_FILTER@ [spec_table filter] @SPEC_TUNING@ [spec_table tuning] \
    @CHECK_OTA@ [check_log ota] @CHECK_FILTER@ [check_log filter] @CHECK_TUNING@ [check_log tuning] \
    @SPEC_R2R@ [spec_table r2r] @CHECK_R2R@ [check_log r2r] @REQUIREMENT@ [requirement_table] \
    @RUNS@ [dict get $runs head] @RUNTABLE@ [dict get $runs table] \
    ] [read [open [file join [file dirname [info script]] milestone1.md.in] r]]]
# Figures inline: @{block:bench:figure:format:scale} from run/<block>/hand/<bench>.res
proc figure {block bench name fmt scale} {
    set file [file join $env::run $block hand $bench.res]
    if {![file exists $file]} { return "(missing $block/$bench)" }
    set r [ngspice::load $file]
    if {![dict exists $r hand $name]} { return "(missing $name)" }
    set v [dict get $r hand $name]
    return [expr {[string is double -strict $v] ? [format $fmt [expr {$v * $scale}]] : $v}]
}
foreach m [lsort -unique [regexp -all -inline {@\{[^\}]+\}} $body]] {
    lassign [split [string range $m 2 end-1] :] block bench name fmt scale
    if {$fmt eq ""} { set fmt %.3g }
    if {$scale eq ""} { set scale 1 }
    set body [string map [list $m [figure $block $bench $name $fmt $scale]] $body]
}
set f [open [file join $env::root docs milestone1.md] w]; puts -nonewline $f $body; close $f
puts "docs/milestone1.md written"
