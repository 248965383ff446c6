# hive-ladder

A shuttle-ready SKY130 test tile around a fifth-order elliptic low-pass gm-C ladder filter
with wide-input-range OTAs, switched-capacitor tuning loops, analog pads, a test mux and a
scan chain. Milestone one (hand analysis, spec tables, simulation pipeline) is in
[docs/milestone1.md](docs/milestone1.md).

## Two commands

On a fresh machine of the `chip` kind (ngspice, Magic, netgen, xschem, KLayout and the sky130A kit in
`$PDK_ROOT`):

    make          # hand analysis, schematic benches over 45 PVT points and 30 MC seeds, spec checks, datasheets, layout sign-off
    make test     # every spec row at the CI points, the tests with their planted faults, the unmet gate (what CI runs)

Both stop at once with one line if `PDK_ROOT`, the kit, or ngspice/magic/netgen/xschem/klayout is
missing. Beyond the machine's tools the project needs only Debian's `gnuplot-nox` for the
datasheet plots, which `make` installs itself when it is missing (`make test` needs nothing
beyond the machine; plain Tcl 8.6, no tcllib).

`make test` works in a fresh run root, `run/test` (`$HL_RUN`; it never reads or writes the folders
`make` fills, and reuses nothing a previous run left). It runs (tests/run.tcl):
1. the benches every spec row reads, at the CI points (typical tt_27_1.80 and the two extremes
   ss_125_1.71, ff_-40_1.89) and 5 Monte Carlo seeds, schematic and extracted (the committed
   layouts extracted with C + coupling): tests/benches.tcl, in stages (hand, sch_ota, sch_r2r (the second OTA,
   without its held-input curves), sch_filter, sch_tuning, sch_core, pex_extract, pex_ota, pex_filter, pex_core). The core benches run in their
   short form there (`-short 1`: 8 us settling transients, one-cycle THD records); `make` runs the
   long ones. Their settling transients (cutoff vs fclk, power) simulate the tuning block alone
   (`-loops tuning`; the filter's DC supply current is added from an operating point at the
   settled values): in the schematic it gives the whole core's vcn/vcp to 10 uV at a fifth of the
   time; extracted, it is the extracted tuning cells under the schematic's top level, without the
   core-level routing that `make core-pex` (the whole extracted core) includes, which at tt and
   10 MHz moves the cutoff by +4.9 % and the power by +5.7 %;
2. every tests/cases/*_test.tcl, reading those results (a test run alone,
   `tclsh tests/cases/NAME_test.tcl`, runs the stages it needs);
3. the unmet gate, lib/unmet.tcl (with lib/unmet_list.tcl, unmet_items.tcl, unmet_full.tcl):
   every row of every listed block's spec table at those points against the ONE unmet list,
   [unmet.tcl](unmet.tcl), which holds everything not built, not met or failing, each entry with
   its reason or what it waits for: rows failing at the CI points (`unmet`), the full run's misses
   off them, read from the committed datasheets and judged again against today's tables
   (`fullrun`), rows without their extracted view (`noview`), failing test cases (`case`, a
   listed case prints `UNMET` and does not fail the run), parts of the requirement not built yet
   with the issue that builds them (`unbuilt`), damages the sign-off does not catch yet (`hole`),
   and requirements not met by choice, with their analysis (`deviation`). Limits, requirement
   figures and measured values come from the spec tables, the run and the datasheets. The gate
   fails on a failing row or figure that is not listed, on a listed entry that passes now or whose
   awaited part has arrived (remove the entry), on a row, table, datasheet section or listed test
   case without a result, and on a block's spec table that is missing or not on its list. It
   prints the list by kind, with this run's values and the counts, just before the closing
   `N passed, M failed` line; `make unmet` writes it as [UNMET.md](UNMET.md) and exits with the
   gate's status. `make release` runs the gate on the last `make test`'s results and refuses
   while it fails or the list holds any entry.

A limit is written as the specification's figure: `-max X` passes at X; a strict one ("below
-40 dB") adds `-strict {max}` (or `{min}`) and fails at X (lib/spec.tcl, `spec::passes`, the one
pass/fail rule of every report). A check that cannot run fails: a figure that is not a finite
number (nan, inf, ngspice's -INF), a results line of another shape, a job cut short (its last
point keeps no figure), an empty measurement window, an unparsed DRC count, a Magic exit other
than 0, a missing extraction netlist, a test that prints no `N passed, M failed` line, and an
option a script does not know (every script parses its options through `env::opts`) are each a
failure with their reason, never a pass or a zero (tests/cases/gates_test.tcl).

Each part prints its time, and the run ends with a table of them. ngspice runs one thread per
job (`set num_threads=1` in each run folder's .spiceinit); `HL_JOBS=N` caps the parallel ngspice
jobs (default nproc). No test passes or fails on elapsed time: the driver's one guard per point
(3600 s) only ends a hung ngspice. CI (`.ci/run`) installs its Debian packages, then runs
`make test`; it passes with an empty HOME (xschem gets a HOME of its own in the run root).

`make` also builds the layouts from their schematics and signs them off; its stages (Makefile
targets of the same names) are layout (ota/<cell>.mag and tuning/<cell>.mag from the xschem
LVS netlists, lib/layout.tcl: transistors, high-po resistors, MIM capacitors; GDS, area.txt and
ota.png in run/<block>/layout/), drc (Magic drc(full) and the
kit's KLayout sky130A_mr.drc with feol, beol, offgrid: 0 errors), lvs (netgen against the
xschem LVS netlist: unique match, pins, properties), pex (C + coupling in
run/<block>/pex/<cell>.spice, R + C for the OTA cells in <cell>_rc.spice, schematic port order) caparray (the
filter's common-centroid MIM array, filter/caparray.tcl: build, both DRCs, LVS, PEX) and
filter-layout (filter/filter.mag: the seven OTA instances and the array routed by
lib/assemble.tcl; both DRCs, LVS, PEX in run/filter/pex/filter.spice, area and filter.png in
run/filter/layout/) and core-layout (core/core.mag: the filter block and the tuning cells
ptune, ntune, nbias, clkgen (both loops with their replica OTAs) in one cell, routed by
core/layout.tcl; both DRCs, LVS, PEX in run/core/pex/core.spice; core/DATASHEET.md with the
area, the sign-off summary and the layout picture), then core-pex (the extracted OTA and filter through
their benches, the extracted core through core/bench.tcl -view pex with the clock running:
cutoff vs fclk, power, THD and stability, at the post-layout set `layout` of the full run
(tt, ss, ff at 27 C; tt at -40 and 125 C) or at typical with SET=ci/typ, side by side with the
schematic in core/DATASHEET.md). Monte Carlo runs on the extracted view too (the `_mm` sections'
mismatch reaches the kit devices of the extracted netlists): make ota-pex and the filter AC bench
of make core-pex run the run's seeds at typical, printed seed by seed beside the schematic's.
`HL_JOBS=N make ...` caps the parallel ngspice jobs (default: nproc).
After a schematic change the layout stage rewrites the `.mag` files, which are committed
(`make test` checks that they equal a fresh build).

## Tree

| folder | what |
|---|---|
| `lib/` | shared Tcl: `corners.tcl` (the corner set), `ngspice.tcl` (driver), `stamp.tcl` (run stamps), `spec.tcl` + `check.tcl` (spec tables and checker), `unmet.tcl` + `unmet_list.tcl`, `unmet_items.tcl`, `unmet_full.tcl` (the unmet gate, its list reader, the kinds of entries, the full-run datasheets; `make release`'s check), `env.tcl` (paths, `env::opts`, `env::finite`), `cmath.tcl`, `nodal.tcl` (AC nodal solver for hand analysis), `xschem.tcl` (netlister; simulation netlists leave out tied-off MOSFETs, the OTA dummies, which LVS netlists keep), `layout.tcl` (Magic: layout from a netlist), `signoff.tcl` (DRC, LVS, extraction), `block.tcl` (a block's layout/sign-off driver), `assemble.tcl` (instances placed and routed into a block, its sign-off and command-line driver), `testing.tcl` |
| `devices/` | kit-device benches: square-law K', Vt over PVT and mismatch; res_high_po sheet resistance and mismatch, weak-inversion slope n and VGS at 5 uA of the native nfet and the lvt pfet |
| `r2r/` | the ladder's second OTA (issue 13), after the principle of the third-order thesis (Third-Order GM-C Filter with rail-to-rail input common-mode voltage, abstract): native NMOS pair + level-shifted native pair on shared sources and degeneration, CM handover by a detector on the degeneration midpoint, folded, Gm tuned by current division (`vt`); `sizes.tcl` (every device), `draw.tcl` (schematic and symbol), `hand.tcl` + `hand_report.tcl`, `bench.tcl`, `spec.tcl`, `datasheet.tcl` -> `DATASHEET.md`, `plots/`; `design.md` (the topology choice and the sizing steps) |
| `ota/` | the wide-range OTA (thesis): hand analysis, xschem schematics and symbols (`draw.tcl` regenerates them), layouts (`<cell>.mag`, `layout.tcl` builds and signs them off), bench, spec table |
| `filter/` | the elliptic ladder: synthesis, gm-C mapping, noise, xschem ladder (`draw.tcl`), AC bench, spec table, datasheet; studies `lead_study.md` (series-R phase lead) and `parasitic_study.md` (filter-level wiring, `parasitics.tcl`) |
| `tuning/` | the N and P switched-capacitor tuning loops: hand analysis, xschem sheets (clock generator, switches, integrating amplifier, N/P loops; `draw.tcl`), start-up bench, spec table |
| `core/` | filter + both tuning loops in one cell (`draw.tcl`), benches: cutoff vs fclk, THD, CM, noise, power, clock spur; its layout (`layout.tcl` -> `core.mag`) and layout datasheet |
| `docs/` | milestone report and its generator |
| `unmet.tcl`, `UNMET.md` | the unmet list (reasons), and the list with the values of a `make test` run |
| `tests/` | `run.tcl` (make test), `benches.tcl` (the benches at the CI points, in stages), `extract.tcl`; `cases/` tests the project writes; `fixtures/` files taken from elsewhere |

Run folders (`run/`, `run/test/` for make test), GDS, raw files and extraction output are never committed.

A results file `run/<block>/<view>/<bench>.res` has a stamp beside it, `<bench>.stamp`, written
when its run starts (`lib/stamp.tcl`; `ngspice::run` for the simulation benches, one call in each
hand analysis): the commit of the tree (`+local` when tracked files differed from it), the command
as run and the point set. core/bench.tcl stamps tune.res and power.res when it writes them from
its settle children's runs; a bench that merges its Monte Carlo seeds into its results file
folds their stamp into the file's (`stamp::merge`). The layout reports (area, sign-off) carry no
stamp yet. The datasheets take their header (commit, commands, point sets) from the
stamps of the results they read, say so when those carry different commits, and mark a results file
without a valid stamp `unstamped`; a stamp is never replaced by the HEAD of the datasheet's tree.

## Corners

`lib/corners.tcl`: tt ss ff sf fs x -40/27/125 C x 1.71/1.80/1.89 V (45 points), typical
tt/27/1.80, CI extremes ss/125/1.71 and ff/-40/1.89; Monte Carlo with the `_mm` sections,
seeds 1..30 (full) and 1..5 (CI), one `setseed` per seed inside one ngspice session;
post-layout set `layout`: tt_27_1.80, ss_27_1.80, ff_27_1.80, tt_-40_1.80, tt_125_1.80.
