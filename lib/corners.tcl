# The corner set of hive-ladder, defined once. Every bench and report reads it.
# Process sections are those of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice.
namespace eval corners {
    variable process  {tt ss ff sf fs}
    variable temps    {-40 27 125}
    variable vdds     {1.71 1.80 1.89}
    variable typical  tt_27_1.80
    # The two CI extremes: slow/hot/low supply and fast/cold/high supply.
    variable extremes {ss_125_1.71 ff_-40_1.89}
    # The post-layout set of the full run (issue 5): tt, ss, ff at 27 C and tt at the two
    # temperature extremes, nominal supply.
    variable layout {tt_27_1.80 ss_27_1.80 ff_27_1.80 tt_-40_1.80 tt_125_1.80}
    # Monte Carlo: the _mm sections, one fixed seed per run.
    variable seeds_full 30
    variable seeds_ci   5
}

proc corners::name {p t v} { return ${p}_${t}_[format %.2f $v] }

# name -> {process temp vdd}
proc corners::parse {name} {
    if {![regexp {^([a-z]+)_(-?[0-9]+)_([0-9.]+)$} $name -> p t v]} {
        error "bad corner name '$name' (want e.g. tt_27_1.80)"
    }
    return [list $p $t $v]
}

# Named sets: typ, ci (typical + the two extremes), layout (the post-layout set), full (all
# 45 PVT points); any other word is taken as a list of point names.
proc corners::set_of {which} {
    variable process; variable temps; variable vdds; variable typical; variable extremes; variable layout
    switch -- $which {
        typ  { return [list $typical] }
        ci   { return [concat [list $typical] $extremes] }
        layout { return $layout }
        full {
            set out {}
            foreach p $process { foreach t $temps { foreach v $vdds {
                lappend out [name $p $t $v] } } }
            return $out
        }
        default { return $which }
    }
}

# Seeds 1..N for a run set (layout, the full run's post-layout set, has the full run's seeds).
proc corners::seeds {which} {
    variable seeds_full; variable seeds_ci
    set n [expr {$which in {full layout} ? $seeds_full : $seeds_ci}]
    set out {}
    for {set k 1} {$k <= $n} {incr k} { lappend out $k }
    return $out
}
