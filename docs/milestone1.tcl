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

# The frozen table of a block: row, limit, brief, revised/reason, where checked.
proc spec_table {block} {
    set rows [spec::load [file join $env::root $block spec.tcl]]
    set t "| row | limit | brief | revised at milestone one (reason) | checked at |\n|---|---|---|---|---|\n"
    dict for {name r} $rows {
        set rev [dict get $r -revised]
        append t "| $name | [spec::limit_text $r] [dict get $r -unit] | [dict get $r -brief] |\
            [expr {$rev eq "" ? "no (brief's limit)" : "yes: $rev"}] | [join [dict get $r -at] {, }] |\n"
    }
    return $t
}

proc check_log {block} {
    set f [file join $env::run $block hand check.log]
    catch {exec [env::tclsh] [file join $env::root lib check.tcl] -block $block -views hand -set full > $f 2>@1}
    return [md_log $f]
}

set body [string map [list \
    @DEVICES@ [device_table] \
    @DRIVER@ [md_log_grep [file join $env::run devices sqlaw.log] {devices/sqlaw:|ngspice jobs}] \
    @NOISELOG@ [md_log [file join $env::run filter hand noise.log]] \
    @OTALOG@ [md_log [file join $env::run ota hand hand.log]] \
    @FILTERLOG@ [md_log [file join $env::run filter hand hand.log]] \
    @TUNINGLOG@ [md_log [file join $env::run tuning hand hand.log]] \
    @SPEC_OTA@ [spec_table ota] @SPEC_FILTER@ [spec_table filter] @SPEC_TUNING@ [spec_table tuning] \
    @CHECK_OTA@ [check_log ota] @CHECK_FILTER@ [check_log filter] @CHECK_TUNING@ [check_log tuning] \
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
