# xschem netlister and a small SPICE netlist reader.
#   xschem::netlist sch outdir ?lvs?  -> path of the .spice written (error if xschem failed);
#                                        lvs 0 | sub (top as .subckt, for benches) | 1 (netgen)
#   xschem::devices spicefile ?top?   -> flattened devices: list of dicts
#                                        {path model W L nf m} (subckt hierarchy expanded)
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
    set tcl "set bespice_listen_port {}; append XSCHEM_LIBRARY_PATH :$env::root"
    # lvs: 0 = simulation netlist, top flat; sub = simulation netlist, top as a .subckt
    # (for benches to instantiate); 1 = LVS netlist for netgen
    if {$lvs eq "sub"} { set tcl "set top_subckt 1; set top_is_subckt 1; $tcl" } elseif {$lvs} { set tcl "set top_subckt 1; set lvs_netlist 1; $tcl" }
    set rc [file join $pdk libs.tech xschem xschemrc]
    set code 0
    if {[catch {exec xschem -n -s -q -x -r --rcfile $rc -o $outdir --tcl $tcl $sch 2>@1} out opts]} {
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
    return $spice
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
                nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}] m [expr {$m * $mult}]]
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
