# hive-ladder

A shuttle-ready SKY130 test tile around a fifth-order elliptic low-pass gm-C ladder filter
with wide-input-range OTAs, switched-capacitor tuning loops, analog pads, a test mux and a
scan chain. Milestone one (hand analysis, spec tables, simulation pipeline) is in
[docs/milestone1.md](docs/milestone1.md).

## Two commands

On a fresh machine of the `chip` kind (ngspice, Magic, netgen, xschem, KLayout and the sky130A kit in
`$PDK_ROOT`):

    make          # hand analysis, schematic benches over 45 PVT points and 30 MC seeds, spec checks, datasheets, layout sign-off
    make test     # short forms of every bench and sign-off step with their planted faults (what CI runs)

Both stop at once with one line if `PDK_ROOT`, the kit, or ngspice/magic/netgen/xschem/klayout is
missing. Beyond the machine's tools the project needs only Debian's `gnuplot-nox` for the
datasheet plots, which `make` installs itself when it is missing (`make test` needs nothing
beyond the machine; plain Tcl 8.6, no tcllib).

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
| `lib/` | shared Tcl: `corners.tcl` (the corner set), `ngspice.tcl` (driver), `spec.tcl` + `check.tcl` (spec tables and checker), `cmath.tcl`, `nodal.tcl` (AC nodal solver for hand analysis), `xschem.tcl` (netlister), `layout.tcl` (Magic: layout from a netlist), `signoff.tcl` (DRC, LVS, extraction), `block.tcl` (a block's layout/sign-off driver), `assemble.tcl` (instances placed and routed into a block, its sign-off and command-line driver), `testing.tcl` |
| `devices/` | kit-device benches: square-law K', Vt over PVT and mismatch |
| `ota/` | the wide-range OTA: hand analysis, xschem schematics and symbols (`draw.tcl` regenerates them), layouts (`<cell>.mag`, `layout.tcl` builds and signs them off), bench, spec table |
| `filter/` | the elliptic ladder: synthesis, gm-C mapping, noise, xschem ladder (`draw.tcl`), AC bench, spec table, datasheet; studies `lead_study.md` (series-R phase lead) and `parasitic_study.md` (filter-level wiring, `parasitics.tcl`) |
| `tuning/` | the N and P switched-capacitor tuning loops: hand analysis, xschem sheets (clock generator, switches, integrating amplifier, N/P loops; `draw.tcl`), start-up bench, spec table |
| `core/` | filter + both tuning loops in one cell (`draw.tcl`), benches: cutoff vs fclk, THD, CM, noise, power, clock spur; its layout (`layout.tcl` -> `core.mag`) and layout datasheet |
| `docs/` | milestone report and its generator |
| `tests/cases/` | tests the project writes; `tests/fixtures/` files taken from elsewhere |

Run folders (`run/`), GDS, raw files and extraction output are never committed.

## Corners

`lib/corners.tcl`: tt ss ff sf fs x -40/27/125 C x 1.71/1.80/1.89 V (45 points), typical
tt/27/1.80, CI extremes ss/125/1.71 and ff/-40/1.89; Monte Carlo with the `_mm` sections,
seeds 1..30 (full) and 1..5 (CI), one `setseed` per seed inside one ngspice session;
post-layout set `layout`: tt_27_1.80, ss_27_1.80, ff_27_1.80, tt_-40_1.80, tt_125_1.80.
