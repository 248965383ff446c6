# Specification tables and the spec checker.
#
# A block's table is <block>/spec.tcl, a list of calls
#   spec::row NAME -unit U ?-min X? ?-max Y? -requirement TEXT -revised TEXT -at {VIEW:SET ...}
#                  -meas {VIEW BENCH.FIGURE ...} ?-scale S?
# -requirement  what the customer's requirement writes for the row (the thesis's figure where the
#           requirement is silent), printed beside the specification's limit on every report
# -revised  "" when the limit is the requirement's figure; else the written engineering reason
# -at       where the row is checked: view (hand, sch, pex) and point set: one (hand
#           analysis), pvt (the run's corner set: ci or full) or mc (Monte Carlo seeds at typical)
# -meas     per view, the figure that measures it, from run/<block>/<view>/<bench>.res
# -scale    multiply the stored figure (SI units) by this to get the row's unit
# -strict   the sides whose limit is itself excluded, a list of "min" and/or "max" (default
#           none): the limit figure stays as the requirement writes it, and a value exactly at
#           a strict side's limit fails. "below -40 dB" is written -max -40 -strict {max}:
#           -40.0 fails, -40.001 passes. A non-strict side passes at its limit (-max 0.47: 0.47
#           passes, "at most"). limit_text prints a strict side as "< X" / "> X".
# Any other option, a -strict side other than min/max, or a strict side without its limit is
# an error. Every judging place (check, compare, mcstats, lib/unmet.tcl's gate through the
# outcomes of check, tests) calls spec::passes ROW VALUE; spec::margin (distance to the
# nearest limit, 0 at a limit) only orders and prints values.
source [file join [file dirname [info script]] corners.tcl]

# spec::outcomes: after spec::check, one entry per row x view x point (MC seeds as
# "<typical>#s<k>"): {row view kind point status value} with status PASS, FAIL or MISSING and
# value the measured figure in the row's unit ("-" when missing); lib/unmet.tcl gates on it.
namespace eval spec { variable rows {}; variable outcomes {} }

proc spec::row {name args} {
    variable rows
    array set r {-min "" -max "" -scale 1 -revised "" -requirement "" -unit "" -strict {}}
    set known [array names r]
    if {[llength $args] % 2} { error "spec row $name: options come in pairs" }
    foreach {k v} $args {
        if {$k ni [concat $known -at -meas]} { error "spec row $name: unknown option $k" }
        set r($k) $v
    }
    foreach k {-at -meas} { if {![info exists r($k)]} { error "spec row $name: missing $k" } }
    if {$r(-min) eq "" && $r(-max) eq ""} { error "spec row $name: no limit" }
    foreach k {-min -max} {
        if {$r($k) ne "" && ![finite $r($k)]} { error "spec row $name: $k '$r($k)' is not a finite number" }
    }
    foreach side $r(-strict) {
        if {$side ni {min max}} { error "spec row $name: unknown -strict side '$side' (want min and/or max)" }
        if {$r(-$side) eq ""} { error "spec row $name: -strict $side without a -$side limit" }
    }
    dict set rows $name [array get r]
}

# 1 when X is a finite number (Tcl's double accepts "inf", "-INF" and "nan", which are none)
proc spec::finite {x} {
    expr {[string is double -strict $x] && $x == $x && abs($x) < Inf}
}

# The one pass/fail rule: VALUE (in the row's unit) passes row R when it is a finite number on
# the right side of every limit, at the limit included unless that side is strict.
proc spec::passes {r v} {
    if {![finite $v]} { return 0 }
    set st [expr {[dict exists $r -strict] ? [dict get $r -strict] : {}}]
    set mn [dict get $r -min]; set mx [dict get $r -max]
    if {$mn ne "" && ("min" in $st ? !($v > $mn) : !($v >= $mn))} { return 0 }
    if {$mx ne "" && ("max" in $st ? !($v < $mx) : !($v <= $mx))} { return 0 }
    return 1
}

proc spec::load {file} {
    variable rows; set rows {}
    source $file
    return $rows
}

# Results of one view: dict bench -> point -> figure -> value. Refused: a line that is not
# "point figure value" nor blank (an error naming the file and line: the results cannot be
# judged), and a value that is not a finite number (nan, inf, -INF, text): that figure is left
# out and the point's __error__ names it, so its rows are MISSING with the reason.
# "point __error__ {why}" lines are the driver's own.
proc spec::results {dir} {
    set out [dict create]
    foreach f [glob -nocomplain -directory $dir *.res] {
        set bench [file rootname [file tail $f]]
        set fh [open $f r]
        set n 0
        while {[gets $fh line] >= 0} {
            incr n
            # a blank line holds no figure (its rows are MISSING: no figure); anything else that
            # is not three words is refused
            if {[string trim $line] eq ""} continue
            if {[catch {llength $line} len] || $len != 3} {
                close $fh; error "spec::results: $f:$n: not 'point figure value': $line"
            }
            lassign $line pt fig v
            set why ""
            if {$fig eq "__error__"} {
                set why $v
            } elseif {[string is double -strict $v] && ![catch {expr {double($v)}} d] && abs($d) < Inf} {
                dict set out $bench $pt $fig $v
            } else {
                if {$v eq ""} { set v "no value" }
                set why "$fig is not a finite number ($v)"
            }
            if {$why ne ""} {
                if {[dict exists $out $bench $pt __error__]} { set why "[dict get $out $bench $pt __error__]; $why" }
                dict set out $bench $pt __error__ $why
            }
        }
        close $fh
    }
    return $out
}

proc spec::limit_text {r} {
    set mn [dict get $r -min]; set mx [dict get $r -max]
    set st [expr {[dict exists $r -strict] ? [dict get $r -strict] : {}}]
    if {$mn ne "" && $mx ne "" && ![llength $st]} { return "$mn..$mx" }
    set t {}
    if {$mn ne ""} { lappend t "[expr {"min" in $st ? ">" : ">="}] $mn" }
    if {$mx ne ""} { lappend t "[expr {"max" in $st ? "<" : "<="}] $mx" }
    return [join $t ", "]
}

# A value as printed: %.4g, more digits when that would print a limit the value is not at
# (-40.001 against a strict -40 prints -40.001, not -40)
proc spec::fmtv {r v} {
    set t [format %.4g $v]
    foreach k {-min -max} {
        set lim [dict get $r $k]
        if {$lim ne "" && $t == $lim && $v != $lim} { return [format %.8g $v] }
    }
    return $t
}

# margin in the row's unit: distance to the nearest limit, negative when violated, 0 at a
# limit (which fails on a strict side: judge with spec::passes, never with the margin's sign)
proc spec::margin {r v} {
    set m {}
    if {[dict get $r -min] ne ""} { lappend m [expr {$v - [dict get $r -min]}] }
    if {[dict get $r -max] ne ""} { lappend m [expr {[dict get $r -max] - $v}] }
    return [tcl::mathfunc::min {*}$m]
}

# Points a row wants in a view for a run set.
proc spec::points {set kind} {
    switch -- $kind {
        one { return {hand} }
        pvt { return [corners::set_of $set] }
        mc  {
            set out {}
            foreach k [corners::seeds $set] { lappend out "$corners::typical#s$k" }
            return $out
        }
        default { error "unknown point set '$kind'" }
    }
}

# Check: returns {npass nfail nmissing}; prints a table per row with MC statistics.
proc spec::check {tablefile resultsroot views set {out stdout}} {
    variable outcomes
    set rows [load $tablefile]
    set npass 0; set nfail 0; set nmiss 0
    set fmt "%-24s %-5s %-18s %12s %14s %-22s %10s %s"
    puts $out [format $fmt row view point measured limit requirement margin result]
    foreach view $views { set res($view) [results [file join $resultsroot $view]] }
    dict for {name r} $rows {
        foreach at [dict get $r -at] {
            lassign [split $at :] view kind
            if {$view ni $views} continue
            set meas [dict get $r -meas]
            if {![dict exists $meas $view]} { error "row $name: no -meas for view $view" }
            set m [dict get $meas $view]; set dot [string first . $m]
            set bench [string range $m 0 [expr {$dot-1}]]; set fig [string range $m [expr {$dot+1}] end]
            set vals {}
            foreach pt [points $set $kind] {
                set unit [dict get $r -unit]
                # a figure that is not a finite number (nan, inf, text) counts as no figure
                set why "no figure"; set have [dict exists $res($view) $bench $pt $fig]
                if {$have && ![finite [dict get $res($view) $bench $pt $fig]]} {
                    set why "not a finite number: [dict get $res($view) $bench $pt $fig]"; set have 0
                }
                if {$have} {
                    set v [expr {[dict get $res($view) $bench $pt $fig] * [dict get $r -scale]}]
                    set m [margin $r $v]
                    set ok [expr {[passes $r $v] ? "PASS" : "FAIL"}]
                    if {$ok eq "PASS"} { incr npass } else { incr nfail }
                    lappend vals $v
                    lappend outcomes [list $name $view $kind $pt $ok $v]
                    puts $out [format $fmt $name $view $pt [fmtv $r $v] "[limit_text $r] $unit" \
                        [string range [dict get $r -requirement] 0 21] [format %.3g $m] $ok]
                } else {
                    if {$why eq "no figure" && [dict exists $res($view) $bench $pt __error__]} {
                        set why [dict get $res($view) $bench $pt __error__]
                    }
                    incr nmiss
                    lappend outcomes [list $name $view $kind $pt MISSING -]
                    puts $out [format $fmt $name $view $pt - "[limit_text $r] $unit" \
                        [string range [dict get $r -requirement] 0 21] - "MISSING ($why)"]
                }
            }
            if {$kind eq "mc"} { mcstats $out $name $view $r $vals }
        }
    }
    puts $out "spec check: $npass PASS, $nfail FAIL, $nmiss MISSING"
    return [list $npass $nfail $nmiss]
}

# One line of Monte Carlo statistics (mean, sigma, the seed nearest a limit, seeds that pass)
# when n > 1.
proc spec::mcstats {out name view r vals} {
    if {[llength $vals] < 2} return
    set n [llength $vals]; set mu [expr {[tcl::mathop::+ {*}$vals] / $n}]
    set s 0; foreach v $vals { set s [expr {$s + ($v-$mu)**2}] }
    set sd [expr {sqrt($s / ($n - 1))}]
    set worst [lindex [lsort -real -command [list spec::_bymargin $r] $vals] 0]
    set np 0; foreach v $vals { incr np [passes $r $v] }
    puts $out [format "%-24s %-5s MC n=%d mean %.4g sigma %.3g worst %.4g (%s), %d/%d pass" $name $view $n $mu $sd $worst \
        [expr {[passes $r $worst] ? "PASS" : "FAIL"}] $np $n]
}

proc spec::_bymargin {r a b} {
    set ma [margin $r $a]; set mb [margin $r $b]
    expr {$ma < $mb ? -1 : ($ma > $mb ? 1 : 0)}
}

# Side by side: for every row checked over PVT in both views A and B (e.g. sch and pex),
# one line per point: A's figure, B's figure, limit, requirement, B's margin and result; then, for a
# row with Monte Carlo in view B (B:mc), one line per seed the same way and each view's MC
# statistics. Returns {npass nfail nmissing} counted on view B.
proc spec::compare {tablefile resultsroot a b set {out stdout}} {
    set rows [load $tablefile]
    set res($a) [results [file join $resultsroot $a]]; set res($b) [results [file join $resultsroot $b]]
    set fmt "%-24s %-18s %11s %11s %14s %-22s %10s %s"
    puts $out [format $fmt row point $a $b limit requirement margin "result ($b)"]
    set np 0; set nf 0; set nm 0
    dict for {name r} $rows {
        if {"$a:pvt" ni [dict get $r -at] || "$b:pvt" ni [dict get $r -at]} continue
        set meas [dict get $r -meas]
        set pts [points $set pvt]
        if {"$b:mc" in [dict get $r -at]} { lappend pts {*}[points $set mc] }
        set mcv [dict create $a {} $b {}]
        foreach pt $pts {
            set v {}
            foreach view [list $a $b] {
                set m [dict get $meas $view]; set dot [string first . $m]
                set bench [string range $m 0 [expr {$dot-1}]]; set fig [string range $m [expr {$dot+1}] end]
                lappend v [expr {[dict exists $res($view) $bench $pt $fig] && [finite [dict get $res($view) $bench $pt $fig]] ?
                    [dict get $res($view) $bench $pt $fig] * [dict get $r -scale] : "-"}]
            }
            lassign $v va vb
            if {[string match *#s* $pt]} {
                foreach view [list $a $b] x [list $va $vb] { if {$x ne "-"} { dict lappend mcv $view $x } }
            }
            if {$vb eq "-"} { set mg -; set ok MISSING; incr nm } else {
                set mg [format %.3g [margin $r $vb]]; set ok [expr {[passes $r $vb] ? "PASS" : "FAIL"}]
                if {$ok eq "PASS"} { incr np } else { incr nf }
            }
            foreach x {va vb} { if {[set $x] ne "-"} { set $x [fmtv $r [set $x]] } }
            puts $out [format $fmt $name $pt $va $vb \
                "[limit_text $r] [dict get $r -unit]" [string range [dict get $r -requirement] 0 21] $mg $ok]
        }
        foreach view [list $a $b] { mcstats $out $name $view $r [dict get $mcv $view] }
    }
    puts $out "compare $a/$b: $np PASS, $nf FAIL, $nm MISSING ($b)"
    return [list $np $nf $nm]
}
