# Layout build and sign-off procs (tclsh side; each runs the tool in batch and parses it).
#   signoff::magic SCRIPT ?log?            run a Magic Tcl script (sky130A rcfile), return output
#   signoff::build CELL SCH MAG ?opts?     xschem LVS netlist + lib/layout.tcl -> MAG (+ GDS)
#   signoff::groups                        matched groups of all blocks (BLOCK/match.tcl)
#   signoff::drc_magic MAG                 -> dict count N why {..}     (drc(full))
#   signoff::drc_klayout GDS TOP REPORT    -> dict count N why {..}     (kit sky130A_mr.drc)
#   signoff::drc_parse OUT WHAT, signoff::lyrdb_parse XML WHAT: the two DRC reports' parsers
#   signoff::lvs MAG SCHSPICE CELL OUTDIR  -> dict ok 0|1 why {..} report FILE
#   signoff::pex MAG SCHSPICE CELL OUTFILE -> dict ok 0|1 why {..} file FILE
# Every proc returns a result dict and raises an error only when a tool could not run. Not a
# run: a non-zero Magic exit, a missing .mag (Magic would load a new, empty cell of that name),
# a DRC report without a count that parses; outputs of an earlier run are deleted first, so a
# tool that writes nothing never leaves a stale file to be read.
source [file join [file dirname [file normalize [info script]]] xschem.tcl]

namespace eval signoff {
    variable lib [file dirname [file normalize [info script]]]
}

proc signoff::exe {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $code $out]
}

proc signoff::magic {script {log ""}} {
    env::require magic
    set rc [file join [env::pdk] libs.tech magic sky130A.magicrc]
    if {$log ne ""} { set f [file rootname [file normalize $log]].tcl } else { set f [file join [env::tmp] magic_[pid].tcl] }
    set fh [open $f w]
    puts $fh "if {\[catch {\n$script\n} err\]} { puts \"MAGIC-SCRIPT-ERROR: \$err\"; puts \$::errorInfo }\nquit -noprompt"
    close $fh
    lassign [exe magic -dnull -noconsole -rcfile $rc $f] code out
    if {$log ne ""} { set fh [open $log w]; puts $fh $out; close $fh }
    if {[regexp -line {^MAGIC-SCRIPT-ERROR: .*$} $out err]} { error "signoff::magic: $err (see [expr {$log ne "" ? $log : $f}])" }
    # refused: a non-zero exit (a crash, a script that exits with an error code), whatever it printed
    if {$code} { error "signoff::magic: magic exit $code (see [expr {$log ne "" ? $log : $f}])" }
    return $out
}

proc env::tmp {} {
    set d [file join $env::run tmp]; file mkdir $d; return $d
}

# Matched device groups declared by the blocks: every BLOCK/match.tcl under the project root
# sets match::groups (dict subckt -> list of ordered device-name lists, see ota/match.tcl);
# merged here, keyed by subckt, so a subckt's groups apply wherever it is drawn flat.
proc signoff::groups {} {
    set all [dict create]
    foreach f [lsort [glob -nocomplain [file join $env::root * match.tcl]]] {
        namespace eval ::match { variable groups {} }
        namespace eval :: [list source $f]
        set all [dict merge $all $::match::groups]
    }
    return $all
}

# Build MAG (a flat Magic cell) from schematic SCH; opts: -gds F -sites F -override {..}
# -groups {..} (default: signoff::groups)
proc signoff::build {cell sch mag args} {
    variable lib
    set opt [dict merge [list -gds "" -sites "" -override {} -netdir [file join $env::run netlist lvs_$cell]] $args]
    if {![dict exists $opt -groups]} { dict set opt -groups [groups] }
    set spice [xschem::netlist $sch [dict get $opt -netdir] 1]
    set mag [file normalize $mag]
    file mkdir [file dirname $mag]
    foreach k {-gds -sites} { if {[dict get $opt $k] ne ""} { file mkdir [file dirname [dict get $opt $k]]; dict set opt $k [file normalize [dict get $opt $k]] } }
    set log [file join [file dirname [expr {[dict get $opt -gds] ne "" ? [dict get $opt -gds] : [file join [env::tmp] x]}]] build_$cell.log]
    set s "source [list [file join $lib layout.tcl]]\n"
    append s "puts \"LAYOUT-RESULT: \[layout::build [list $cell] [list $spice] [list $mag] -gds [list [dict get $opt -gds]] -sites [list [dict get $opt -sites]] -override [list [dict get $opt -override]] -groups [list [dict get $opt -groups]]\]\"\n"
    set out [magic $s $log]
    if {![regexp -line {^LAYOUT-RESULT: (.*)$} $out -> res]} { error "signoff::build: $cell: no result (see $log)" }
    return [dict create spice $spice result $res log $log]
}

# Magic DRC, style drc(full), on the flat cell of MAG.
proc signoff::drc_magic {mag {log ""}} {
    set mag [file normalize $mag]
    # Magic loads a missing cell as a new, empty one: 0 errors on nothing
    if {![file exists $mag]} { error "signoff::drc_magic: no $mag" }
    set cell [file rootname [file tail $mag]]
    set s "cd [list [file dirname $mag]]\nload [list $cell]\nselect top cell\ndrc style drc(full)\ndrc check\ndrc catchup\n"
    append s "set n \[drc list count total\]\nputs \"DRC-COUNT: \$n\"\n"
    append s "foreach {why boxes} \[drc listall why\] { puts \"DRC-WHY: \[llength \$boxes\] \$why\" }\n"
    return [drc_parse [magic $s $log] $mag]
}

# Magic's output of drc_magic's script -> dict count N why {{n rule} ..}. Refused (an error):
# no DRC-COUNT line, a count that does not end in a number (never read as 0), a cell that was
# not read or was created empty.
proc signoff::drc_parse {out what} {
    # a cell (or a child) that could not be read would leave its area unchecked
    if {[regexp -line {couldn't be read|Failure to read|Creating new cell} $out line]} { error "signoff::drc_magic: $what: $line" }
    if {![regexp -line {^DRC-COUNT: (.*)$} $out -> n]} { error "signoff::drc_magic: no count for $what" }
    # "drc list count total" returns the total (per-cell lines on some builds): the last number
    if {![regexp {(\d+)\s*$} $n -> total]} { error "signoff::drc_magic: unparsed DRC count '$n' for $what" }
    set why {}
    foreach {- l} [regexp -all -line -inline {^DRC-WHY: (.*)$} $out] {
        if {![string is integer -strict [lindex $l 0]]} { error "signoff::drc_magic: unparsed DRC line '$l' for $what" }
        lappend why $l
    }
    # the listed boxes count too (the total line can miss errors found in the hierarchy)
    set listed 0
    foreach w $why { incr listed [lindex $w 0] }
    return [dict create count [expr {max($total, $listed)}] why $why]
}

# KLayout with the kit's sky130A_mr.drc (feol, beol, offgrid on). REPORT must be absolute.
proc signoff::drc_klayout {gds top report} {
    env::require klayout
    set deck [file join [env::pdk] libs.tech klayout drc sky130A_mr.drc]
    set report [file normalize $report]
    file delete -force $report
    lassign [exe klayout -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$top \
        -rd report=$report -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=[env::ncores]] code out
    set fh [open [file rootname $report].log w]; puts $fh $out; close $fh
    if {$code || ![file exists $report]} { error "signoff::drc_klayout: klayout exit $code, no $report:\n[string range $out end-2000 end]" }
    set fh [open $report]; set x [read $fh]; close $fh
    return [lyrdb_parse $x $report]
}

# A KLayout report database -> dict count N why {{n category} ..}. Refused (an error): a
# report that is not a whole <report-database> with its <items> section (an empty or cut
# report counts no <item>: never read as 0 errors).
proc signoff::lyrdb_parse {x what} {
    if {![regexp {<report-database>.*</report-database>\s*$} $x] || ![regexp {<items>.*</items>|<items/>} $x]} {
        error "signoff::drc_klayout: $what is not a whole report database (no <items> section)"
    }
    set n [regexp -all {<item>} $x]
    # categories with items
    set why [dict create]
    foreach {- c} [regexp -all -inline {<item>\s*(?:<tags/>|<tags>[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>} $x] { dict incr why $c }
    return [dict create count $n why [lmap {k v} $why {list $v $k}]]
}

# Extract MAG flat into a SPICE netlist; mode lvs (ext2spice lvs) or pex (C + coupling).
proc signoff::extract {mag outdir mode {log ""}} {
    set mag [file normalize $mag]
    if {![file exists $mag]} { error "signoff::extract: no $mag" }
    set cell [file rootname [file tail $mag]]
    file mkdir $outdir
    set outdir [file normalize $outdir]
    # an earlier run's netlist and .ext files go first: a Magic run that writes nothing must
    # fail here, not hand on the stale netlist
    file delete -force [file join $outdir $cell.spice] {*}[glob -nocomplain -directory $outdir *.ext *.sim *.nodes]
    set s "cd [list $outdir]\naddpath [list [file dirname $mag]]\nload [list $cell]\nselect top cell\n"
    if {$mode eq "lvs"} {
        append s "extract path [list $outdir]\nextract do local\nextract all\next2spice lvs\next2spice -p [list $outdir] -o [list [file join $outdir $cell.spice]]\n"
    } elseif {$mode eq "rc"} {
        # resistance too: ext2sim feeds extresist; ext2spice lvs first (it resets cthresh)
        append s "extract path [list $outdir]\nextract do local\nextract do resistance\nextract do capacitance\nextract do coupling\nextract all\n"
        append s "ext2sim labels on\next2sim -p [list $outdir]\nextresist tolerance 10\nextresist all\n"
        append s "ext2spice lvs\next2spice cthresh 0\next2spice extresist on\next2spice -p [list $outdir] -o [list [file join $outdir $cell.spice]]\n"
    } else {
        append s "extract path [list $outdir]\nextract do local\nextract do capacitance\nextract do coupling\nextract no resistance\nextract all\n"
        append s "ext2spice hierarchy off\next2spice scale off\next2spice cthresh 0\next2spice subcircuit top on\next2spice -p [list $outdir] -o [list [file join $outdir $cell.spice]]\n"
    }
    set out [magic $s $log]
    if {[regexp -line {couldn't be read|Failure to read|Creating new cell} $out line]} { error "signoff::extract: $mag: $line" }
    set f [file join $outdir $cell.spice]
    if {![file exists $f]} { error "signoff::extract: $f not written" }
    return $f
}

# LVS: extracted MAG vs the schematic LVS netlist SCHSPICE, subckt CELL.
proc signoff::lvs {mag schspice cell outdir} {
    env::require netgen
    file mkdir $outdir
    set outdir [file normalize $outdir]
    set lay [extract $mag [file join $outdir ext] lvs [file join $outdir extract.log]]
    set laycell [file rootname [file tail $mag]]
    set setup [file join [env::pdk] libs.tech netgen sky130A_setup.tcl]
    set rep [file join $outdir $cell.lvs.txt]
    file delete -force $rep [file rootname $rep].json
    set sch [file normalize $schspice]
    lassign [exe netgen -batch lvs "$lay $laycell" "$sch $cell" $setup $rep -json] code out
    set fh [open [file join $outdir netgen.log] w]; puts $fh $out; close $fh
    if {![file exists $rep]} { error "signoff::lvs: netgen wrote no report (exit $code):\n[string range $out end-2000 end]" }
    set fh [open $rep]; set txt [read $fh]; close $fh
    set why {}
    if {![regexp {Circuits match uniquely\.} $txt]} { lappend why "no unique match" }
    foreach {pat w} {
        {Netlists do not match} "netlists do not match"
        {Property errors were found} "property errors"
        {Cells have no pins in common|Top level cell failed pin matching|Pin mismatch|pins do not match|no matching pin} "pin mismatch"
        {Circuits match with symmetries} "match only with symmetries"
    } { if {[regexp $pat $txt]} { lappend why $w } }
    # black boxes: the kit's devices are placeholders by design; any other cell is a fault
    foreach {- c} [regexp -all -inline {cell (\S+) is a placeholder} $txt] {
        if {![string match sky130_fd_pr__* $c]} { lappend why "black box $c" }
    }
    # the final verdict line
    regexp -line {^Final result:\s*(.*)$} $txt -> final
    if {![info exists final]} { lappend why "no final result" } elseif {![string match "Circuits match uniquely*" $final]} { lappend why "final: $final" }
    return [dict create ok [expr {![llength $why]}] why [lsort -unique $why] report $rep laynet $lay]
}

# PEX: C + coupling (mode pex) or R + C + coupling (mode rc, Magic extresist), ext2spice
# cthresh 0, as .subckt CELL with the schematic's port order.
proc signoff::pex {mag schspice cell outfile {mode pex}} {
    set outfile [file normalize $outfile]
    # no earlier run's netlist left behind when this one fails
    file delete -force $outfile
    set dir [file join [file dirname $outfile] ext_${cell}_$mode]
    set raw [extract $mag $dir $mode [file join [file dirname $outfile] $cell.$mode.log]]
    set want [dict get [xschem::subckts $schspice] $cell ports]
    set fh [open $raw]; set txt [read $fh]; close $fh
    set laycell [file rootname [file tail $mag]]
    if {![regexp -line -nocase "^\\.subckt\\s+$laycell\\s+(.*)$" $txt line portstr]} { error "signoff::pex: no .subckt $laycell in $raw" }
    set got [string tolower $portstr]
    set why {}
    if {[lsort $got] ne [lsort $want]} { lappend why "ports {$got} vs schematic {$want}" }
    # rewrite the header in schematic order and subckt name
    regsub -line -nocase "^\\.subckt\\s+$laycell\\s+.*$" $txt ".subckt $cell [join $want]" txt
    regsub -line -nocase "^\\.ends.*$" $txt ".ends $cell" txt
    # ext2spice marks capacitors of nodes without a DC path to a port "**FLOATING": ngspice
    # reads that as a parameter, so the mark goes
    regsub -all -line {\s+\*\*FLOATING\s*$} $txt "" txt
    file mkdir [file dirname $outfile]
    set fh [open $outfile w]; puts -nonewline $fh $txt; close $fh
    set ncap [regexp -all -line -nocase {^C\S*\s} $txt]
    set nres [regexp -all -line -nocase {^R\S*\s} $txt]
    set ndev [regexp -all -line -nocase {^X\S*\s} $txt]
    if {$mode eq "rc" && !$nres} { lappend why "no resistor extracted" }
    return [dict create ok [expr {![llength $why]}] why $why file $outfile caps $ncap res $nres devices $ndev]
}

# Bounding box (um) of the drawn layers of a flat .mag file.
proc signoff::bbox {mag} {
    set fh [open $mag]; set txt [read $fh]; close $fh
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $txt -> a b]} { set scale [expr {0.01 * $a / $b}] }
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9; set layer ""
    foreach l [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {$layer in {checkpaint labels properties}} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
            set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
        }
    }
    return [lmap v [list $x0 $y0 $x1 $y1] {expr {$v * $scale}}]
}

# PNG of a GDS with KLayout (batch, a small Ruby script), layers coloured by KLayout defaults.
proc signoff::png {gds png {width 1600}} {
    env::require klayout
    set rb [file join [env::tmp] png_[pid].rb]
    set fh [open $rb w]
    puts $fh {
lv = RBA::LayoutView::new
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout($gds, true)
lv.max_hier
# hide implants and wells that hide the wiring: show them as outlines only
lv.each_layer { |l| if [64, 92, 93, 94, 95, 125, 81, 235].include?(l.source_layer) then l.dither_pattern = 1 end }
lv.zoom_fit
bb = lv.active_cellview.cell.dbbox
h = [[($w.to_i * bb.height / bb.width * 1.1).to_i, 200].max, 4 * $w.to_i].min
lv.save_image($png, $w.to_i, h)
}
    close $fh
    lassign [exe klayout -zz -rd gds=[file normalize $gds] -rd png=[file normalize $png] -rd w=$width -r $rb] code out
    if {$code || ![file exists $png]} { error "signoff::png: klayout exit $code:\n$out" }
    return [file normalize $png]
}
