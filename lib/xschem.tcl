# xschem netlister and a small SPICE netlist reader.
#   xschem::netlist sch outdir ?lvs?  -> path of the .spice written (error if xschem failed);
#                                        lvs 0 | sub (top as .subckt, for benches) | 1 (netgen)
#   xschem::devices spicefile ?top?   -> flattened devices: list of dicts
#                                        {path model W L nf m nets} (subckt hierarchy expanded)
#   xschem::tiedoff devs              -> the devices of that list that are tied off
# Tied-off MOSFETs (the OTA cells' matching dummies MDUM*, ota/match.tcl) are left out of the
# SIMULATION netlists (lvs 0 and sub) and kept in the LVS netlist (lvs 1), which layout and
# netgen read. The rule is proved on each instance line xschem wrote, never taken from a name:
# a kit MOSFET is left out only when its drain, gate, source and body are one net (then no
# terminal voltage differs, so it carries no current, its charges never change, and its
# terminal currents, noise included, sum to zero on that one net: every node sees the same
# circuit with or without it). Each one left out stays in the file as a comment line saying
# so. An instance named as a dummy (XMDUM*) whose terminals are not all on one net is an
# error (a mis-wired dummy), neither kept silently nor dropped. Monte Carlo: the kit's `_mm`
# and `mc` sections deal their random draws to the devices in netlist order, so leaving the
# dummies out deals other draws to the real devices: a seed's figures differ from those of a
# netlist with dummies (the same with the dummies appended after the circuit), their
# statistics do not.
# Command line:  tclsh lib/xschem.tcl ota/ota.sch ?-lvs?   (writes under run/netlist/, prints the path)
# xschem always runs with the kit rcfile and the project root appended to XSCHEM_LIBRARY_PATH,
# so project symbols are referenced as <folder>/<cell>.sym (e.g. ota/ota.sym).
# With lvs 1 the top cell is a .subckt (top_subckt) and devices use the kit's lvs_format, for netgen.
source [file join [file dirname [info script]] env.tcl]

namespace eval xschem {}

proc xschem::netlist {sch outdir {lvs 0}} {
    env::require xschem
    set pdk [env::pdk]
    set sch [file normalize $sch]
    if {![file exists $sch]} { error "xschem::netlist: no schematic $sch" }
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set spice [file join $outdir [file rootname [file tail $sch]].spice]
    file delete -force $spice
    # undo in memory: many xschem starting in one second otherwise collide on their undo files
    set tcl "set bespice_listen_port {}; set undo_type memory; append XSCHEM_LIBRARY_PATH :$env::root"
    # lvs: 0 = simulation netlist, top flat; sub = simulation netlist, top as a .subckt
    # (for benches to instantiate); 1 = LVS netlist for netgen
    if {$lvs eq "sub"} { set tcl "set top_subckt 1; set top_is_subckt 1; $tcl" } elseif {$lvs} { set tcl "set top_subckt 1; set lvs_netlist 1; $tcl" }
    set rc [file join $pdk libs.tech xschem xschemrc]
    set code 0
    # a HOME of its own with a .xschem folder: without one (an empty HOME, as in CI) some
    # xschem runs exit 1 with no netlist; and no user's ~/.xschem/xschemrc applies
    set home [file join $env::run xschem_home]
    file mkdir [file join $home .xschem]
    if {[catch {exec env HOME=$home xschem -n -s -q -x -r --rcfile $rc -o $outdir --tcl $tcl $sch 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    if {$code != 0} { error "xschem::netlist: xschem exit $code on $sch:\n$out" }
    if {![file exists $spice]} { error "xschem::netlist: $spice not written:\n$out" }
    set fh [open $spice]; set txt [read $fh]; close $fh
    if {[regexp -nocase -line {^.*(error|is missing).*$} $txt bad]} { error "xschem::netlist: $spice: $bad" }
    if {[regexp -nocase -line {^.*(symbol not found|error).*$} $out bad]} {
        error "xschem::netlist: xschem said: $bad"
    }
    if {$lvs eq "sub" || !$lvs} {
        if {[catch {droptied $spice} msg]} { error "xschem::netlist: $sch: $msg" }
    }
    return $spice
}

# Rewrite a simulation netlist in place without its tied-off MOSFETs (see the header): each
# becomes the comment "* tied off (d g s b on NET), not simulated: <name nodes model L W>". Returns
# the names left out, per subckt ("" = top level): {subckt name ...}. Error on an XMDUM*
# kit MOSFET whose terminals are not all on one net.
proc xschem::droptied {spice} {
    set fh [open $spice]; set txt [read $fh]; close $fh
    # elements: a line and the + lines that continue it
    set elems {}
    foreach l [split [string trimright $txt \n] \n] {
        if {[string index $l 0] eq "+" && [llength $elems]} {
            lset elems end [concat [lindex $elems end] [list $l]]
        } else { lappend elems [list $l] }
    }
    set out {}; set dropped {}; set bad {}; set cur ""
    foreach e $elems {
        set first [lindex $e 0]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $first -> cur]} { set cur [string tolower $cur] }
        if {[regexp -nocase {^\.ends} $first]} { set cur "" }
        set fet [Mosfet [join [lmap l $e {string trimleft $l +}] " "]]
        if {[llength $fet]} {
            lassign $fet name nets
            if {[llength [lsort -unique $nets]] == 1} {
                regexp {^(\S+\s+){0,7}\S+} $first head
                lappend out "* tied off (d g s b on [lindex $nets 0]), not simulated: $head"
                lappend dropped $cur $name
                continue
            }
            set nets "d g s b = $nets"
        } else { regexp {^\S*} [string tolower $first] name; set nets "not a kit MOSFET" }
        if {[string match xmdum* $name]} { lappend bad "$name ($nets[expr {$cur ne "" ? " in $cur" : ""}])" }
        lappend out {*}$e
    }
    if {[llength $bad]} {
        error "named as tied-off dummies (MDUM*) but their terminals are not one net: [join $bad {, }]"
    }
    set tmp $spice.tmp[pid]
    set fh [open $tmp w]; puts $fh [join $out \n]; close $fh
    file rename -force $tmp $spice
    return $dropped
}

# A kit MOSFET instance line (continuations joined): {name {d g s b}} in lower case, else {}.
proc xschem::Mosfet {l} {
    set l [string tolower $l]
    if {[string index $l 0] ne "x"} { return {} }
    set pos {}
    foreach t [regexp -all -inline {[^\s=']+='[^']*'|\S+} $l] {
        if {![string match *=* $t]} { lappend pos $t }
    }
    if {[llength $pos] != 6 || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $pos end]]} { return {} }
    return [list [lindex $pos 0] [lrange $pos 1 4]]
}

# The tied-off devices of a list of xschem::devices: kit MOSFETs whose d g s b are one net
# (the rule xschem::droptied applies to the simulation netlists).
proc xschem::tiedoff {devs} {
    lmap d $devs {
        expr {[regexp {^[np]fet_} [dict get $d model]] && [llength [dict get $d nets]] == 4 &&
              [llength [lsort -unique [dict get $d nets]]] == 1 ? $d : [continue]}
    }
}

# Logical lines of a SPICE file (continuations joined, comments dropped), lower case.
proc xschem::lines {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set out {}
    foreach l [split $txt \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else { lappend out $l }
    }
    return [lmap l $out {string tolower $l}]
}

# Subcircuits: dict name -> {ports {..} body {lines}}; lines outside any subckt go to "".
proc xschem::subckts {file} {
    set d [dict create "" [dict create ports {} body {}]]
    set cur ""
    foreach l [lines $file] {
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $l -> name ports]} {
            set cur $name; dict set d $name [dict create ports [regexp -all -inline {[^\s=]+(?=\s|$)} $ports] body {}]
            continue
        }
        if {[regexp {^\.ends} $l]} { set cur ""; continue }
        if {[string index $l 0] eq "."} continue
        dict with d $cur { lappend body $l }
    }
    return $d
}

# Flattened MOSFETs (X instances of sky130_fd_pr__* models) below subckt top ("" = the
# top-level lines). Each: dict path model W L nf m.
proc xschem::devices {file {top ""}} {
    set sc [subckts $file]
    if {$top eq "" && ![llength [dict get $sc "" body]]} {
        # lvs netlist: the top is the first .subckt
        set top [lindex [dict keys $sc] 1]
    }
    return [Flat $sc $top "" 1]
}

proc xschem::Flat {sc cell prefix mult} {
    set out {}
    foreach l [dict get $sc $cell body] {
        # tokens; a quoted parameter value may hold spaces: ad='int((nf+1)/2) * W/nf * 0.29'
        set tok [regexp -all -inline {[^\s=']+='[^']*'|\S+} $l]
        set name [lindex $tok 0]
        if {[string index $name 0] ne "x"} continue
        set params [dict create]
        set pos {}
        foreach t [lrange $tok 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set params $k $v } else { lappend pos $t }
        }
        set model [lindex $pos end]
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {[string match sky130_fd_pr__* $model]} {
            # a fixed-width resistor (res_high_po_0p35 ...) carries its width in its name
            if {[regexp {res_high_po_(\d)p(\d+)$} $model -> wi wf]} { dict set params w $wi.$wf }
            lappend out [dict create path $prefix$name model [string range $model 14 end] \
                W [dict get $params w] L [dict get $params l] \
                nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}] m [expr {$m * $mult}] \
                nets [lrange $pos 0 end-1]]
        } elseif {[dict exists $sc $model]} {
            lappend out {*}[Flat $sc $model $prefix$name. [expr {$m * $mult}]]
        } else {
            error "xschem::devices: $name: unknown subckt $model"
        }
    }
    return $out
}

# Element lines whose first letter marks an ideal element (V I E G F H B C R), per subckt.
proc xschem::ideal {file} {
    set bad {}
    dict for {name c} [subckts $file] {
        foreach l [dict get $c body] {
            if {[string match {[viegfhbcr]*} $l]} {
                lappend bad "$name: $l"
            }
        }
    }
    return $bad
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set lvs [expr {"-lvs" in $argv}]
    set files [lsearch -all -inline -not $argv -lvs]
    if {[llength $files] != 1} { puts stderr "usage: tclsh lib/xschem.tcl file.sch ?-lvs?"; exit 2 }
    set out [file join $env::run netlist [expr {$lvs ? "lvs" : "sim"}]]
    if {[catch {xschem::netlist [lindex $files 0] $out $lvs} path]} { puts stderr $path; exit 1 }
    puts $path
}
