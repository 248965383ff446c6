# Run stamps (lib/stamp.tcl) and the datasheets' account of them (lib/datasheet.tcl runs), no
# simulation: a stamp written and read back; the commit of a clean and of a changed clone of the
# project (+local) and of a folder outside a git tree (unknown); stamp::read refuses a missing
# stamp and every garbled form, with each format limit passed and just missed; stamp::once keeps
# the first stamp; a hand analysis (filter/hand.tcl) stamps its results when it starts; a
# datasheet names the commit of its results, says when they carry different commits, and marks
# a results file without a valid stamp `unstamped` (never HEAD in its place).
set here [file dirname [info script]]
set root [file normalize [file join $here .. ..]]
source [file join $root lib testing.tcl]
source [file join $root lib datasheet.tcl]
set dir [test::dir stamp]

proc refused {file} { expr {[catch {stamp::read $file}] == 1} }
proc put {file text} { set fh [open $file w]; puts -nonewline $fh $text; close $fh }
set good [dict create commit 43849fb command {tclsh r2r/bench.tcl -set full -seeds 30} set full date 2026-12-17T08:04:47Z]
# a stamp file holding GOOD with key K set to V
proc with {k v} { global good; set d $good; dict set d $k $v; return "$d\n" }

# 1. round trip
set f [file join $dir a.stamp]
set w [stamp::write $f ci]
set r [stamp::read $f]
test::ok "written stamp reads back equal ($r)" [expr {$w eq $r}]
set fh [open $f]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
test::ok "stamp is one line" [expr {[llength $lines] == 1}]
test::ok "stamp: commit of the tree ([dict get $r commit])" [expr {[dict get $r commit] eq [stamp::commit]}]
test::ok "stamp: command is this script, relative to the root ([dict get $r command])" \
    [string match "tclsh tests/cases/stamp_test.tcl*" [dict get $r command]]
test::ok "stamp: set and date" [expr {[dict get $r set] eq "ci" && [regexp {^\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ$} [dict get $r date]]}]
test::ok "point set names" [expr {[stamp::setname [corners::set_of ci]] eq "ci" && [stamp::setname [corners::set_of full]] eq "full"
    && [stamp::setname [corners::set_of typ] {1 2 3 4 5}] eq "typ seeds 1..5" && [stamp::setname {tt_27_1.80 ss_27_1.80} {1 3}] eq "tt_27_1.80 ss_27_1.80 seeds 1,3"}]

# 2. commit: a clean clone, the same clone with an untracked file (still clean), with a changed
# tracked file (+local); a folder inside the project's run root but not the top of a git tree
set clone [file join $dir clone]
if {[catch {exec git clone -q --shared $root $clone 2>@1} err]} {
    test::ok "git clone of the project" 0 $err
} else {
    set head [exec git -C $clone rev-parse --short HEAD]
    test::ok "clean clone: commit $head" [expr {[stamp::commit $clone] eq $head}]
    put [file join $clone untracked.txt] "x\n"
    test::ok "untracked file only: no +local" [expr {[stamp::commit $clone] eq $head}]
    set fh [open [file join $clone README.md] a]; puts $fh "changed"; close $fh
    test::ok "changed tracked file: $head+local" [expr {[stamp::commit $clone] eq "$head+local"}]
}
set plain [file join $dir plain]; file mkdir $plain
test::ok "folder that is not the top of a git tree: unknown" [expr {[stamp::commit $plain] eq "unknown"}]

# 3. refused: missing, empty, garbled; each format limit passed and just missed
test::ok "missing stamp refused" [refused [file join $dir none.stamp]]
set cases [list \
    empty       "" \
    two-lines   "commit 43849fb command x\nset full date 2026-12-17T08:04:47Z\n" \
    not-a-list  "commit \{43849fb command x set full date 2026-12-17T08:04:47Z\n" \
    odd-length  "commit 43849fb command x set full date\n" \
    missing-key "commit 43849fb command x set full\n" \
    unknown-key "commit 43849fb command x set full date 2026-12-17T08:04:47Z host y\n" \
    twice       "commit 43849fb command x set full commit 43849fb\n"]
foreach {name text} $cases {
    put [file join $dir $name.stamp] $text
    test::ok "garbled stamp refused: $name" [refused [file join $dir $name.stamp]]
}
# truncated halfway (a run killed while writing it)
put [file join $dir cut.stamp] [string range [with set full] 0 30]
test::ok "garbled stamp refused: truncated" [refused [file join $dir cut.stamp]]
set lims [list \
    commit 43849fb 1  commit 43849f 0  commit [string repeat a 40] 1  commit [string repeat a 41] 0 \
    commit 43849fb+local 1  commit 43849fb+loc 0  commit 43849FB 0  commit unknown 1  commit "" 0 \
    command "" 0  set " " 0 \
    date 2026-12-31T23:59:59Z 1  date 2026-13-01T00:00:00Z 0  date 2026-12-32T00:00:00Z 0 \
    date 2026-12-17 0  date 2026-12-17T08:04:47 0]
foreach {k v ok} $lims {
    put [file join $dir lim.stamp] [with $k $v]
    test::ok "$k '$v': [expr {$ok ? "read" : "refused"}]" [expr {[refused [file join $dir lim.stamp]] != $ok}]
}

# 4. stamp::once: the first stamp of a file in this process stays
set f [file join $dir once.stamp]
stamp::once $f full
set again [stamp::once $f typ]
test::ok "stamp::once writes once ([dict get [stamp::read $f] set])" [expr {$again eq "" && [dict get [stamp::read $f] set] eq "full"}]

# 5. a hand analysis stamps its results when it starts
set hres [file join $dir hand filter.res]
lassign [test::run [file join $root filter hand.tcl] -point hand -out $hres] code out
set hs [stamp::of $hres]
test::ok "filter/hand.tcl ran (exit $code)" [expr {$code == 0 && [file exists $hres]}] [string range $out end-300 end]
if {[catch {stamp::read $hs} d]} { test::ok "filter/hand.tcl wrote its stamp" 0 $d } else {
    test::ok "filter/hand.tcl stamp: set hand, its command ([dict get $d command])" \
        [expr {[dict get $d set] eq "hand" && [string match "tclsh filter/hand.tcl -point hand -out run/*" [dict get $d command]]}]
    test::ok "filter/hand.tcl: stamp not newer than its results" [expr {[file mtime $hs] <= [file mtime $hres]}]
}

# 6. a datasheet's runs from the stamps: one commit; different commits; unstamped, garbled, stale
set rd [file join $dir runs]; file mkdir $rd
proc res {name {stamp ""} {age 0}} {
    global rd
    set f [file join $rd $name.res]; put $f "tt_27_1.80 gm 1e-05\n"
    if {$stamp ne ""} { put [stamp::of $f] $stamp }
    set t [clock seconds]
    if {$stamp ne ""} { file mtime [stamp::of $f] $t }
    file mtime $f [expr {$t - $age}]
    return $f
}
set x [res x [with commit 1111111]]
set y [res y [with commit 1111111]]
set r [datasheet::runs [list $x $y]]
test::ok "one commit: named in the header" [string match "Figures from commit 1111111.*" [dict get $r head]] [dict get $r head]
test::ok "one commit: one run row with both results" [regexp {\| 1111111 \| `tclsh r2r/bench.tcl -set full -seeds 30` \| full \| 2026-12-17T08:04:47Z \| [^|]*x.res, [^|]*y.res \|} [dict get $r table]] [dict get $r table]
set z [res z [with commit 2222222]]
set r [datasheet::runs [list $x $y $z]]
test::ok "different commits: said" [string match "*different commits: 1111111 (2 results files), 2222222 (1 results files)*" [dict get $r head]] [dict get $r head]
set n [res n]
set g [res g [string range [with set full] 0 20]]
set s1 [res s1 [with commit 1111111] 0]
set s2 [res s2 [with commit 1111111] 1]
set r [datasheet::runs [list $x $n $g $s1 $s2]]
set h [dict get $r head]; set t [dict get $r table]
test::ok "results as old as their stamp: stamped (limit)" [expr {![regexp {s1.res \(} $t] && [regexp {\| 1111111 \|[^\n]*s1.res \|} $t]}] $t
test::ok "some results unstamped: the commit is that of the stamped ones only" [string match "The stamped results are from commit 1111111.*" $h] $h
test::ok "results 1 s older than their stamp: unstamped (stale)" [regexp {\| unstamped \| - \| - \| - \| [^|]*s2.res \(stale} $t] $t
test::ok "no stamp: unstamped" [regexp {\| unstamped \| - \| - \| - \| [^|]*n.res \(no stamp\)} $t] $t
test::ok "garbled stamp: unstamped" [regexp {\| unstamped \| - \| - \| - \| [^|]*g.res \(garbled} $t] $t
test::ok "header lists the unstamped results" [regexp {Unstamped: [^.]*n.res, [^.]*g.res, [^.]*s2.res \(no valid stamp} $h] $h
set r [datasheet::runs [list $n $g]]
set head [stamp::commit]
test::ok "only unstamped results: commit unknown, HEAD ($head) not put in its place" \
    [expr {[string match "No results read carry a stamp*" [dict get $r head]] && [string first [string map {+local ""} $head] [dict get $r head]] < 0}] [dict get $r head]
test::ok "no results (none given, or none of them exists): said" [expr {[dict get [datasheet::runs {}] head] eq "No results were read."
    && [dict get [datasheet::runs [list [file join $rd absent.res]]] head] eq "No results were read."}]
# stamp::merge: a bench's Monte Carlo stamp folded into its main results' stamp
set m [file join $dir m.stamp]; set mc [file join $dir m_mc.stamp]
put $m [with set ci]; put $mc [with set "typ seeds 1..5"]
stamp::merge $m $mc
set r [stamp::read $m]
test::ok "merge: the set gains the seeds ([dict get $r set])" [expr {[dict get $r set] eq "ci, typ seeds 1..5"}]
test::ok "merge: commit, command and date are the main run's" [expr {[dict get $r commit] eq [dict get $good commit]
    && [dict get $r command] eq [dict get $good command] && [dict get $r date] eq [dict get $good date]}]
test::ok "merge: the seeds' own stamp is gone with its results file" [expr {![file exists $mc]}]
put $m [with set ci]; put $mc [with commit abcdef1]
stamp::merge $m $mc
test::ok "merge: a second run at another commit is named ([dict get [stamp::read $m] set])" \
    [string match "*(at commit abcdef1)" [dict get [stamp::read $m] set]]
put $mc "garbled\n"
test::ok "merge: a garbled stamp is refused" [expr {[catch {stamp::merge $m $mc}] == 1}]

test::done
