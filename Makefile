# hive-ladder: fifth-order elliptic gm-C ladder test tile on SKY130.
#   make        hand analysis (devices, OTA, filter, tuning), spec check, milestone report
#   make test   every spec row at the CI points (run/test), the tests, the unmet gate (CI)
#   (make's stages, also callable alone: layout drc lvs pex caparray, see README)
TCLSH ?= tclsh
export TCLSH
SET   ?= full
SEEDS  = $(if $(filter full,$(SET)),30,5)
# post-layout points: tt/ss/ff at 27 C and tt at -40/125 C in the full run, else typical
PEXSET = $(if $(filter full,$(SET)),layout,typ)
# run a hand-analysis script $(1)/$(2).tcl with arguments $(3), keep its output as
# run/$(1)/hand/$(2).log, show it, keep its exit status
hand_run = mkdir -p run/$(1)/hand && $(TCLSH) $(1)/$(2).tcl $(3) > run/$(1)/hand/$(2).log 2>&1; \
	st=$$?; cat run/$(1)/hand/$(2).log; exit $$st

.PHONY: r2r-hand r2r-sch release unmet layout drc lvs pex caparray filter-layout core-layout core-pex signoff ota-pex all preflight plotdeps hand devices ota-hand filter-hand tuning-hand check report ota-sch filter-sch tuning-sch core-sch test clean
# the spec checks of the stages below only report (their `-` lets the datasheets finish); the
# last, fatal step is the unmet gate on every row of this run: make exits non-zero on a failing
# row that is not on the unmet list, a listed row that passes and a row without a figure
# The gate judges the schematic and hand rows at the run's set and the extracted rows at the
# post-layout set they ran at; the test cases come from a make test run after the benches.
all: check report ota-sch r2r-sch filter-sch tuning-sch core-sch signoff ota-pex core-pex test
	$(TCLSH) lib/unmet.tcl -set $(SET) -views "hand sch" -results run -cases run/test/tests/cases
	$(TCLSH) lib/unmet.tcl -set $(PEXSET) -views pex -results run -cases run/test/tests/cases

preflight:
	@$(TCLSH) lib/preflight.tcl

# plots need gnuplot (Debian gnuplot-nox): installed once, quietly, when missing
plotdeps:
	@command -v gnuplot >/dev/null 2>&1 || { echo "installing gnuplot-nox (plots)"; \
		apt-get update -qq >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox >/dev/null; }

# the device table always covers all 45 PVT points (17 s on 8 cores): ota/hand.tcl takes its
# worst cases over every point whatever the run set
devices: preflight
	@mkdir -p run/devices && $(TCLSH) devices/sqlaw.tcl -set full -seeds $(SEEDS) \
		| tee run/devices/sqlaw.log | grep -v '^\[.*\] *[0-9]*/'; test -s run/devices/sch/sqlaw.res

ota-hand: devices
	@$(call hand_run,ota,hand)

filter-hand: ota-hand
	@$(call hand_run,filter,hand,-point hand -out run/filter/hand/hand.res)

tuning-hand: ota-hand filter-hand
	@$(call hand_run,tuning,hand)
	@$(call hand_run,filter,noise)

# the rail-to-rail OTA of issue 13 (r2r/): hand analysis on the device table
r2r-hand: devices tuning-hand
	@$(call hand_run,r2r,hand)

hand: ota-hand filter-hand tuning-hand r2r-hand

check: hand
	-$(TCLSH) lib/check.tcl -block ota    -views hand -set $(SET)
	-$(TCLSH) lib/check.tcl -block filter -views hand -set $(SET)
	-$(TCLSH) lib/check.tcl -block tuning -views hand -set $(SET)
	-$(TCLSH) lib/check.tcl -block r2r    -views hand -set $(SET)

# OTA schematic benches over the run's corner set and Monte Carlo, then its spec check
# (reported, not fatal here: the OTA issue is open; make test checks the pipeline)
ota-sch: ota-hand tuning-hand plotdeps
	$(TCLSH) ota/bench.tcl -set $(SET) -seeds $(SEEDS)
	-$(TCLSH) lib/check.tcl -block ota -views sch -set $(SET)
	$(TCLSH) ota/datasheet.tcl -set $(SET)

# rail-to-rail OTA: benches over the run's corner set and Monte Carlo (eps and small-signal
# parts at the seeds), its spec check (reported, not fatal) and its datasheet
r2r-sch: r2r-hand plotdeps
	$(TCLSH) r2r/bench.tcl -set $(SET) -seeds $(SEEDS)
	-$(TCLSH) lib/check.tcl -block r2r -views sch -set $(SET)
	$(TCLSH) r2r/datasheet.tcl -set $(SET)

filter-sch: ota-sch filter-hand
	$(TCLSH) filter/bench.tcl -set $(SET) -seeds $(SEEDS)
	-$(TCLSH) lib/check.tcl -block filter -views sch -set $(SET)
	$(TCLSH) filter/datasheet.tcl -set $(SET)

tuning-sch: ota-sch tuning-hand
	$(TCLSH) tuning/bench.tcl -set $(SET)
	-$(TCLSH) lib/check.tcl -block tuning -views sch -set $(SET)

# filter + tuning loops in one cell: cutoff vs fclk and power from 8 us settling transients
# (a point still drifting > 2 mV gets a second one), then THD, CM, noise and the clock spur at
# the settled 10 MHz values (-reuse 1)
core-sch: tuning-sch filter-sch
	$(TCLSH) core/bench.tcl -set $(SET) -only "tune power" -settle 8 -fclks "6 10 15"
	$(TCLSH) core/bench.tcl -set $(SET) -only "thd cm noise" -reuse 1
	-$(TCLSH) lib/check.tcl -block filter -views sch -set $(SET)
	-$(TCLSH) lib/check.tcl -block tuning -views sch -set $(SET)
	$(TCLSH) filter/datasheet.tcl -set $(SET)

report: hand
	$(TCLSH) docs/milestone1.tcl

# OTA and tuning-cell layouts from the schematics (lib/layout.tcl) and their sign-off
# (lib/signoff.tcl, driven by lib/block.tcl); each stage prints its time and exits non-zero on
# any error. GDS and reports go to run/<block>/layout/.
layout: preflight
	$(TCLSH) ota/layout.tcl layout
	$(TCLSH) tuning/layout.tcl layout
	$(TCLSH) ota/layout.tcl area
	$(TCLSH) tuning/layout.tcl area
	$(TCLSH) ota/layout.tcl png -cells ota

drc: preflight
	$(TCLSH) ota/layout.tcl drc
	$(TCLSH) tuning/layout.tcl drc

lvs: preflight
	$(TCLSH) ota/layout.tcl lvs
	$(TCLSH) tuning/layout.tcl lvs

pex: preflight
	$(TCLSH) ota/layout.tcl pex
	$(TCLSH) tuning/layout.tcl pex

# the OTA's extracted netlist (C + coupling) through the same bench at the post-layout set
# ($(PEXSET)) and the run's seeds, side by side with the schematic (reported, not fatal here;
# make test checks the pipeline), then the datasheet
ota-pex: pex ota-hand tuning-hand
	$(TCLSH) ota/bench.tcl -set $(PEXSET) -seeds $(SEEDS) -view pex -netlist run/ota/pex/ota.spice
	-$(TCLSH) lib/check.tcl -block ota -compare "sch pex" -set $(PEXSET)
	$(TCLSH) ota/datasheet.tcl -set $(SET)

# the filter's common-centroid MIM array: build, DRC (both decks), LVS, PEX (filter/caparray.tcl)
caparray: filter-hand
	$(TCLSH) filter/caparray.tcl

# the filter block: 7 OTA instances + the MIM array, routed (filter/layout.tcl, lib/assemble.tcl):
# build, both DRCs, LVS, PEX, area, PNG
filter-layout: caparray
	$(TCLSH) filter/layout.tcl

# the core: the filter block and the tuning cells (both loops with their replica OTAs, bias,
# clock generator) in one cell, routed (core/layout.tcl): build, both DRCs, LVS, PEX, area, PNG
core-layout: filter-layout
	$(TCLSH) core/layout.tcl
	$(TCLSH) core/datasheet.tcl

signoff: layout drc lvs pex caparray filter-layout core-layout

# post-layout at $(PEXSET): the extracted filter's AC response at the extracted OTA's tuning,
# and the extracted core (loops, replicas and filter, C + coupling) with the clock running:
# cutoff vs fclk and power from 8 us settling transients (-short 1: the extracted core runs ~8x
# slower than the schematic, ~17 min per 8 us on one core; a point whose vcn/vcp still drift
# > 2 mV gets one more transient), then THD and stability of the extracted filter at the
# settled 10 MHz values (-reuse 1); then schematic vs extracted side by side
core-pex: core-layout ota-pex
	$(TCLSH) filter/bench.tcl -set $(PEXSET) -seeds $(SEEDS) -view pex -netlist run/filter/pex/filter.spice
	$(TCLSH) core/bench.tcl -set $(PEXSET) -view pex -only "tune power" -short 1 -fclks "6 10 15"
	$(TCLSH) core/bench.tcl -set $(PEXSET) -view pex -only thd -nospur 1 -reuse 1
	-$(TCLSH) lib/check.tcl -block filter -compare "sch pex" -set $(PEXSET)
	-$(TCLSH) lib/check.tcl -block tuning -compare "sch pex" -set $(PEXSET)
	$(TCLSH) core/datasheet.tcl -set $(PEXSET)

# the tests in a fresh run/test: the benches at the CI points, tests/cases, then the unmet gate
# (every spec row against unmet.tcl; the list and its count are printed last)
test: preflight
	$(TCLSH) tests/run.tcl

# UNMET.md from the last make test's results (run/test): the list with that run's values
# (tests/cases/checker_test.tcl checks that it names the rows of unmet.tcl); UNMET.md is
# written whatever the verdict, then make exits with the gate's status (never hidden)
unmet:
	@mkdir -p run/test
	HL_RUN=run/test $(TCLSH) lib/unmet.tcl -set ci -md UNMET.md > run/test/unmet.log; \
		st=$$?; tail -1 run/test/unmet.log; exit $$st

# no release while the unmet list holds a row or the gate fails on the last make test's results
release:
	@$(TCLSH) lib/unmet.tcl -set ci -results run/test -release 1
	git tag -a v$$(date +%Y.%m.%d) -m "hive-ladder release"

clean:
	rm -rf run
