# The unmet list: everything not built, not met or failing, each entry with its engineering reason
# or what it waits for (lib/unmet.tcl reads it; `make test` gates on it and prints it with the
# run's values and a count per kind; `make release` refuses while it holds any entry). Limits,
# requirement figures and measured values come from the spec tables, the run and the full-run
# datasheets, never from here. lib/unmet_list.tcl describes every kind of line:
#   reason NAME TEXT                    blocks {BLOCK ...}       datasheet NAME FILE {SECTION ...}
#   unmet ROW VIEW POINT REASON         a row failing at a CI point (POINT "mc": its CI seeds)
#   fullrun ROW VIEW POINTS REASON      the full run's failing or missing figures off the CI points
#   points NAME {POINT ...}             a named point set for fullrun entries
#   noview ROW VIEW REASON              a row without that view
#   case TEST ID REASON                 a failing test case (test::ok -id ID in TEST)
#   unbuilt ID ISSUE UNTIL TEXT         a part of the requirement not built (ISSUE: the open issue
#   hole ID ISSUE UNTIL TEXT            that builds it, or -), a sign-off hole; UNTIL: what makes
#                                       the entry stale once it appears
#   deviation ID {FILE TEXT} TEXT       a requirement not met by choice, with the analysis it cites
# No limit moves here; an entry leaves the list when its item is built and passes (the gate
# fails on a stale entry until it is removed).

reason deadzone "thesis N/P OTA in sky130 at 1.8 V: 2VtN + 2|VtP| of the lvt pair (chord, W 5 L 1) is 2.20 V at tt -40 C, 2.41 V ss -40 C, 2.42 V sf -40 C, 1.81 V tt 27 C against VDD 1.8 V, so neither cell conducts at the 0.9 V signal ground: the OTA is class-B there, its V-I curve kinks at zero input (linearity, THD, CM flatness, small-signal response under mismatch); native nfet_03v3_nvt closes only the N side (docs/milestone1.md, ota/nvt_study.md); the ladder's second OTA is issue 13"
reason vtfloor "same Vt sum as the dead zone: Vcn must exceed 2VtN + |VtP| before any Gm flows and Vcp must stay below VDD - 2|VtP| - VtN, so the controls leave the 0.15 V rail margin at cold and slow corners, and the linear windows 2VtN..2VtN+w, VDD-2|VtP|-w..VDD-2|VtP| (w 0.75 V) move with Vt off the requirement's 0.2-1.6 V CM range; no sizing removes the floor (docs/milestone1.md section 2, finding 1)"
reason gm_chord "the loops tune the chord Gm over 0..Vb to fclk*Csc (10 uA/V); across the class-B crossover of the thesis OTA (deadzone) the small-signal Gm(0) at the signal ground, which the gm row reads and the ladder integrates with, sits 25-35 % above that chord and the ratio moves with the corner (filter/parasitic_study.md section 2)"
reason iq_budget "each composite of the thesis OTA idles at Gm*w/2 with w = 0.75 V for the CM range, plus the dividers and the rectifier trickle; four cells with mirror copies exceed the 45 uA per OTA (1.0 mW over 10 OTAs) already in the hand analysis, more in simulation where the class-B bias point leaves the divider currents corner-dependent (docs/milestone1.md section 2)"
reason rout "simple nfet_01v8/pfet_01v8 output mirrors give Gm*Rout of tens against the 357 the ladder needs (filter/hand.tcl sens.min_gmrout: ripple <= Ap + 0.1 dB, gain within 0.1 dB); a cascode does not fit the thesis OTA's output headroom at 1.8 V (docs/milestone1.md section 2, finding 3); the passband gain loses ~0.5 dB to it"
reason phase_sch "the P cells' divider feed-forward capacitors CF1/CF4 are sized on the extracted cell, whose x1/x2 nodes carry ~25 fF of wiring the schematic lacks: the schematic OTA is over-compensated (a phase lead at 2.4 MHz), which lowers the integrators' Q and wrecks the schematic ladder's stopband and ripple; the extracted view is the one sized (ota/phase_study.md)"
reason phase_ss "extracted OTA at ss 125 C: the compensated divider (CF1/CF4, sized at tt on the extracted cell) cancels the x1 pole only to first order; its residual lag at the slow hot corner exceeds the 0.47 deg per-OTA budget (ota/phase_study.md)"
reason np_tune "the OTA bench tunes Vcn and Vcp each with the other side idle; at the CI extremes the N and P chords then differ once both controls sit at their tuned values, because the sides interact through the class-B crossover of the thesis OTA (deadzone); not pursued further on this OTA (issue 13 replaces it in the ladder)"
reason pexwiring "the extracted filter carries 150-400 fF of node wiring per node and 24-56 fF of input-to-input coupling that filter/hand.tcl does not hold, and the MIM extraction counts part of each capacitor twice (filter/parasitic_study.md sections 2-5); a parasitic-aware sizing did not converge over two layout iterations (study sections 3-4); with gm_chord this moves cutoff, ripple and stopband at the corners"
reason noise "the simulated output noise (kit thermal and flicker noise of every device) is 1.7-1.9x the hand model's white OTA noise (filter/noise.tcl, which tests/cases/filter_noise_test.tcl checks against ngspice on the ideal ladder): flicker noise dominates the passband (at tt 930 against 353 nV/rtHz at 100 kHz, still falling with frequency); the thesis OTA's divider and composite devices at low current and L = 1 um are the candidates"
reason p_headroom "P loop headroom: at 15 MHz the P loop drives Vcp toward the rail, so the top of the tuning range is the cutoff at 10 MHz, the highest fclk whose loops settle (core/bench.tcl proc range): at ss 125 C it rails (sch 0.019 V, extracted tuning cells 0.002 V); on the extracted tuning cells at tt it is still falling after 16 us (0.125 V, -2 mV/us) (vtfloor: Vcp must stay below VDD - 2|VtP| - VtN)"
reason n_lock "the N loop does not lock at 6 MHz at ff -40 C: from its 1.47 V start vcn runs away to the ground rail (sch: 0.86 V and falling 47 mV/us after the 16 us of the CI bench, 0.016 V after 40 us; extracted tuning cells: 0.40 V after 16 us), and the filter's cutoff stops following vcn (1.255 MHz at both 0.86 and 0.016 V: the N cells are off), so the bottom of the tuning range is the cutoff at 10 MHz, the lowest fclk whose loops settle (core/bench.tcl proc range); cause not yet analysed (the N replica's measured Gm stays above the 6 MHz target as vcn falls: the thesis OTA's class-B crossover, deadzone/np_tune, is the first suspect)"
reason r2r_swing "rail-to-rail OTA (r2r): the output stage (fold source, steering pair and PMOS cascode above; cascoded NMOS mirror below) keeps Gm within 2 % only up to out_hi (row r2r.out_hi: below the ladder's 1.45 V at ss 125 C 1.71 V, the top of the range shrinks with VDD and heat), while the lossy integrator of the THD bench (v2 = out, pole 2 MHz) swings its output with the 1.4 Vpp input over 0.2..1.6 V: the top of the sine clips (row r2r.thd), less at ff -40 C 1.89 V, where out_hi is highest. Not the input stage: eps stays within 4 % over the whole differential range (row r2r.eps_worst). Fix: a fully differential ladder halves each node's swing (the ladder on this OTA is a later issue), or a class-AB output; dropping the PMOS cascode gains about one Vdsat at the top but Gm*Rout falls below 357"
reason spur_hand "tuning/hand.tcl bounds the clock spur by the Gm ripple's sideband at the integrator, without the ladder's stopband attenuation at fclk (the spur lands at 4-6x the cutoff): a pessimistic hand bound; the simulated spur with the loops running is judged by the sch rows"

# ---------------------------------------------------------------- reasons of the kinds below
reason ota_untuned "the OTA bench (ota/bench.tcl) sweeps Vcn from 0.8 V to VDD (and Vcp likewise) for the 10 uA/V target and finds no crossing at 13 PVT points of the full run: 12 cold or slow corners, where the hand analysis already puts Vcn above VDD - 0.15 V at nominal Gm (vtfloor; docs/milestone1.md section 2), and fs_125_1.89 (not analysed); the filter AC bench has no control values there, so the filter's AC rows have no figure (filter/bench.tcl: no vcn/vcp)"
reason core_ci_only "the full run (filter/DATASHEET.md: make filter-sch core-sch; core/DATASHEET.md: make core-pex) ran the core benches (cutoff vs fclk, THD, CM, noise, stability, spur, loop settling) at the CI points only on the schematic and at typical only on the extracted core (the coverage tables of the datasheets): no figure at the other points. The thesis-OTA core leaves the tree with issue 23; its successor's benches run over the 45 points"
reason phase_pex "extracted OTA off typical: the divider feed-forward capacitors CF1/CF4, sized at tt 27 C on the extracted cell, leave 1.2-2.9 deg of excess phase at 2.4 MHz at ss/ff 27 C and tt -40/125 C in the full run, against the 0.47 deg per-OTA budget (ota/phase_study.md, ota/DATASHEET.md)"
reason r2r_hot "rail-to-rail OTA (r2r) at 125 C, above all at 1.71 V: eps 7.1 % at sf_125_1.71 and 4.6 % at ff_125_1.71, Gm over CM off by 4.1-6.3 % at sf/fs 125 C, Gm*Rout 297-338 at ff/sf 125 C, the output range's low end 0.357-0.359 V at ff/sf 125 C; seed 15 reads eps 11.8 % and 0.48 deg of phase at 2.4 MHz (the fold current runs short); sf -40 C 1.71 V -0.56 deg. Issue 22 revises the OTA for a shared vt, the (CM, input) window's corners and hot, low-supply linearity"
reason r2r_nolayout "the rail-to-rail OTA (r2r, issue 13) has no layout, so no extracted netlist: none of its rows has a pex view. No open issue draws it yet (the ladder and loop on it, issues 22-24, are schematic-level first)"
reason pex_notwired "the table reads the row on the schematic only: ota.np_match and ota.iq: the extracted OTA bench (make test's pex_ota stage) writes their figures (np_err, iq) but the table has no pex view for them; filter.cm_dgain and filter.dr: the core CM and noise benches are not run on the extracted view; tuning.spur: the extracted core runs with -nospur; tuning.settle: the loop bench (tuning/bench.tcl) runs on the schematic only. The thesis-OTA ladder and core leave the tree with issue 23; their successors carry an extracted view when their layout lands"
reason clock_affine "the cutoff the thesis-OTA loops tune is affine, not proportional, in fclk: they force the chord Gm over 0..Vb, which crosses the OTA's rectifier dead band (deadzone), so fc(6 MHz)/fc(15 MHz) misses 6/15 = 0.4 +/- 20 %: 0.497 at typical in the CI bench (1.28 and 2.58 MHz; the full run's 1.28 -> 2.58 MHz), 0.550 at ss 125 C 1.71 V, where the P loop heads for its rail at 15 MHz (p_headroom); 0.430 at ff -40 C 1.89 V passes. The check leaves with the thesis core in issue 23"

# ---------------------------------------------------------------- what the gate reads
# The blocks whose <block>/spec.tcl the gate checks: a listed table that is missing fails it, and
# so does a */spec.tcl of a block not listed here.
blocks {ota filter tuning r2r}
# The committed datasheets of the full run and the sections holding their per-point lines (the
# spec checker's own lines: check and side-by-side tables). Only r2r's sheet has an "Every point"
# section; the others hold the same lines under their check and sch/pex sections.
datasheet ota    ota/DATASHEET.md    {"Specification check" "Schematic (sch) vs extracted (pex)"}
datasheet filter filter/DATASHEET.md {"Specification check" "Schematic (sch) vs extracted (pex)"}
datasheet tuning tuning/DATASHEET.md {"Specification check"}
datasheet r2r    r2r/DATASHEET.md    {"Every point"}
datasheet core   core/DATASHEET.md   {"Schematic vs extracted: the spec rows"}

# ---------------------------------------------------------------- parts of the requirement not built
# Each stale once what it waits for appears: the block's spec table or file, or a test case with
# the named id recorded by a test of the run (lib/testing.tcl), or the retirement of what it replaces.
unbuilt pad.clamps 14 {file pad/spec.tcl} "the analog pad's diode clamps: diode_pw2nd_05v5 (pad to vss) and its n-well partner diode_pd2nw_05v5 (vdd to pad), primary at the pad, secondary at the core side; no pad block (pad/) exists"
unbuilt pad.resistor 14 {file pad/spec.tcl} "the pad's res_high_po secondary resistor between the primary and the secondary clamps"
unbuilt pad.guard_rings 14 {file pad/spec.tcl} "the pad's guard rings: a p+ tap ring around each n+/p-well clamp, an n+ tap ring around each p+/n-well clamp, a latch-up ring between the clamps and the core, closed and tied to their rails"
unbuilt mux.tgate 16 {file mux/spec.tcl} "the transmission-gate test mux routing each integrator node, Vcn and Vcp to the test pad; no mux block (mux/) exists"
unbuilt mux.test_pad 16 {file mux/spec.tcl} "the buffered test pad: a unity-gain buffer of kit devices driving the test pad and its stated load"
unbuilt row.path_bw 16 {file mux/spec.tcl} "the path row: mux input to pad, -3 dB bandwidth at least 10x the top cutoff (2.4 MHz) into the stated pad load, every mux code"
unbuilt row.path_thd 16 {file mux/spec.tcl} "the path row: no THD added above the filter's own figure at 1.4 Vpp"
unbuilt scan.chain 17 {file scan/*.v} "the scan chain (mux select, tuning-loop override trim, fclk divider): Verilog, synthesised by Yosys to sky130_fd_sc_hd; no scan block (scan/) exists"
unbuilt cosim.mux_codes - {file tests/cases/cosim_test.tcl} "the d_cosim co-simulation (Verilator) of the scan chain against the transistor-level filter, stepping every mux code; no open issue builds it (issue 17 leaves it to a later one)"
unbuilt tile.top - {file tile/tile.mag} "the tile top: filter, loops, pads, test mux and scan chain placed, routed and signed off in one cell; no open issue builds it"
unbuilt docs.measurement_plan - {file docs/measurement_plan.md} "the tile's measurement plan (what is measured on the bench, through which pads and mux codes, with what); no open issue writes it"
unbuilt ladder3 - {file ladder3/spec.tcl} "phase 2: the third-order ladder with the rail-to-rail input common-mode range (the third-order thesis); no open issue builds it"
unbuilt fault.mux_pfet_minw 16 {case fault.mux_pfet_minw} "planted fault of the requirement: the mux pfet shrunk to minimum width must fail the path-bandwidth row (a test records case fault.mux_pfet_minw)"
unbuilt fault.clamp_via_open 14 {case fault.clamp_via_open} "planted fault of the requirement: one clamp diode's contact or via opened must fail LVS (a test records case fault.clamp_via_open)"
unbuilt fault.pad_guard_ring 14 {case fault.pad_guard_ring} "planted fault of the requirement: one pad guard ring removed must fail the guard-ring check (a test records case fault.pad_guard_ring)"
unbuilt fault.cut_spacing 25 {case fault.cut_spacing} "planted fault of the requirement: a cut (contact or via) spacing just under its rule must fail DRC; today only metal spacing (tests/cases/layout_test.tcl, met1) and MIM spacing (caparray_test.tcl) are planted (a test records case fault.cut_spacing)"
unbuilt power.r2r_ladder 24 {gone core/bench.tcl} "the simulated power of the ladder and loop on the rail-to-rail OTA (seven OTAs, replica, loop, clock generator, biases) at every PVT point against 1.0 mW: the ladder (issue 23) and its loop (issue 24) are not built, so r2r.power holds the OTAs and a hand share for the loop only; stale when the thesis-OTA core (core/bench.tcl) leaves with issue 23"

# ---------------------------------------------------------------- sign-off holes (damage on copies that passes)
# Until issue 25 (gate edges) closes them; each stale once a test records its planted case.
hole lvs.port_swap 25 {case lvs.port_swap} "two ports swapped in a cell's .subckt line (names kept) pass the cell's LVS: netgen matches top-level pins by name and the port check compares them as a set (ota/ncell: in<->ref, a<->b, vcn<->vss each passed); only a parent that instantiates the cell by position fails"
hole lvs.finger_size 25 {case lvs.finger_size} "one finger of a parallel group mis-sized by 8.7 % passes LVS: netgen merges parallel devices and compares the summed W, which moved 0.87 %, inside its 1 % tolerance"
hole caparray.mim_unit 25 {case caparray.mim_unit} "one MIM unit of filter/caparray.mag 0.75 % small passes LVS and both DRC decks, and caparray.mag is not compared with a fresh build"
hole signoff.antenna 25 {file lib/signoff.tcl antennacheck} "the antenna rule is not checked in sign-off (lib/signoff.tcl): Magic antennacheck on core/core.mag reports 4 violations on met3 (ph1b 950.6, ph2b 951.7, ph1 865.9, ph2 868.1 against 400) at ntune's clock switches, 8 gates in all with ptune's, which Magic's one report per net hides"

# ---------------------------------------------------------------- requirements not met by choice
deviation ladder.grounded_caps {docs/milestone1.md "27 identical OTAs, 11 grounded caps"} "the requirement's seven identical OTAs and seven grounded capacitors: the ladder has seven identical OTAs and seven capacitors, of which C2 and C4 float. With grounded capacitors only, the node equations need the inverse of the capacitance matrix, whose weights identical OTAs cannot make; the all-grounded realisation built and solved in docs/milestone1.md section 3 (filter/hand.tcl, step d) needs 27 identical OTAs and 11 grounded capacitors, 138.7 pF: 3.9x the OTAs and their power, 25x the capacitance. The floating pair stays, as in the fifth-order thesis, section 4.3"

# ---------------------------------------------------------------- rows without their extracted view
noview ota.np_match pex pex_notwired
noview ota.iq pex pex_notwired
noview filter.cm_dgain pex pex_notwired
noview filter.dr pex pex_notwired
noview tuning.spur pex pex_notwired
noview tuning.settle pex pex_notwired
noview r2r.gm_typ pex r2r_nolayout
noview r2r.eps_worst pex r2r_nolayout
noview r2r.gmcm_dev pex r2r_nolayout
noview r2r.tune_lo pex r2r_nolayout
noview r2r.tune_hi pex r2r_nolayout
noview r2r.iq pex r2r_nolayout
noview r2r.gm_rout pex r2r_nolayout
noview r2r.phase_24 pex r2r_nolayout
noview r2r.thd pex r2r_nolayout
noview r2r.power pex r2r_nolayout
noview r2r.out_lo pex r2r_nolayout
noview r2r.out_hi pex r2r_nolayout

# ---------------------------------------------------------------- failing test cases
case core_test fc_proportional.tt_27_1.80 clock_affine
case core_test fc_proportional.ss_125_1.71 clock_affine

# ---------------------------------------------------------------- the full run's misses off the CI points
# Judged again against today's tables from the datasheets named above; the first entry that takes
# a figure covers it. untuned: the points where the full run's OTA bench found no Vcn/Vcp.
points untuned {tt_-40_1.71 tt_-40_1.80 ss_-40_1.71 ss_-40_1.80 ss_-40_1.89 ss_27_1.71 sf_-40_1.71 sf_-40_1.80 sf_-40_1.89 sf_27_1.71 sf_27_1.80 fs_-40_1.71 fs_125_1.89}
fullrun ota.gm_typ sch * gm_chord
fullrun ota.gm_typ pex * gm_chord
fullrun ota.eps_worst sch * deadzone
fullrun ota.eps_worst pex * deadzone
fullrun ota.np_match sch * np_tune
fullrun ota.iq sch * iq_budget
fullrun ota.gm_rout sch * rout
fullrun ota.gm_rout pex * rout
fullrun ota.phase_24 sch * phase_sch
fullrun ota.phase_24 pex * phase_pex
fullrun filter.gain_pb sch untuned ota_untuned
fullrun filter.gain_pb sch pvt rout
fullrun filter.gain_pb sch mc deadzone
fullrun filter.gain_pb pex untuned ota_untuned
fullrun filter.gain_pb pex pvt rout
fullrun filter.gain_pb pex mc deadzone
fullrun filter.ripple sch untuned ota_untuned
fullrun filter.ripple sch pvt phase_sch
fullrun filter.ripple pex untuned ota_untuned
fullrun filter.ripple pex pvt rout
fullrun filter.stopband sch untuned ota_untuned
fullrun filter.stopband sch pvt phase_sch
fullrun filter.stopband pex untuned ota_untuned
fullrun filter.stopband pex pvt pexwiring
fullrun filter.f3db_nom sch untuned ota_untuned
fullrun filter.f3db_nom sch pvt gm_chord
fullrun filter.f3db_nom sch mc deadzone
fullrun filter.f3db_nom pex untuned ota_untuned
fullrun filter.f3db_nom pex pvt pexwiring
fullrun filter.f3db_nom pex mc deadzone
fullrun filter.fc_min sch * core_ci_only
fullrun filter.fc_min pex * core_ci_only
fullrun filter.fc_max sch * core_ci_only
fullrun filter.fc_max pex * core_ci_only
fullrun filter.thd sch * core_ci_only
fullrun filter.thd pex * core_ci_only
fullrun filter.cm_dgain sch * core_ci_only
fullrun filter.dr sch * core_ci_only
fullrun filter.osc_pp sch * core_ci_only
fullrun filter.osc_pp pex * core_ci_only
fullrun tuning.spur sch * core_ci_only
fullrun tuning.settle sch * core_ci_only
fullrun tuning.power sch * iq_budget
fullrun tuning.power pex * core_ci_only
fullrun r2r.eps_worst sch * r2r_hot
fullrun r2r.gmcm_dev sch * r2r_hot
fullrun r2r.gm_rout sch * r2r_hot
fullrun r2r.phase_24 sch * r2r_hot
fullrun r2r.out_lo sch * r2r_hot
fullrun r2r.out_hi sch * r2r_swing
fullrun r2r.thd sch * r2r_swing

# ---------------------------------------------------------------- ota (the thesis OTA)
unmet ota.gm_typ sch tt_27_1.80 gm_chord
unmet ota.gm_typ sch ss_125_1.71 gm_chord
unmet ota.gm_typ sch ff_-40_1.89 gm_chord
unmet ota.gm_typ pex tt_27_1.80 gm_chord
unmet ota.gm_typ pex ss_125_1.71 gm_chord
unmet ota.gm_typ pex ff_-40_1.89 gm_chord
unmet ota.eps_worst sch tt_27_1.80 deadzone
unmet ota.eps_worst sch ss_125_1.71 deadzone
unmet ota.eps_worst sch ff_-40_1.89 deadzone
unmet ota.eps_worst sch mc deadzone
unmet ota.eps_worst pex tt_27_1.80 deadzone
unmet ota.eps_worst pex ss_125_1.71 deadzone
unmet ota.eps_worst pex ff_-40_1.89 deadzone
unmet ota.eps_worst pex mc deadzone
unmet ota.np_match sch ss_125_1.71 np_tune
unmet ota.np_match sch ff_-40_1.89 np_tune
unmet ota.vcn_headroom hand hand vtfloor
unmet ota.vcp_headroom hand hand vtfloor
unmet ota.dead_zone hand hand deadzone
unmet ota.cm_lo hand hand vtfloor
unmet ota.cm_hi hand hand vtfloor
unmet ota.iq hand hand iq_budget
unmet ota.iq sch tt_27_1.80 iq_budget
unmet ota.iq sch ss_125_1.71 iq_budget
unmet ota.iq sch ff_-40_1.89 iq_budget
unmet ota.gm_rout sch tt_27_1.80 rout
unmet ota.gm_rout sch ss_125_1.71 rout
unmet ota.gm_rout sch ff_-40_1.89 rout
unmet ota.gm_rout pex tt_27_1.80 rout
unmet ota.gm_rout pex ss_125_1.71 rout
unmet ota.gm_rout pex ff_-40_1.89 rout
unmet ota.phase_24 sch tt_27_1.80 phase_sch
unmet ota.phase_24 sch ss_125_1.71 phase_sch
unmet ota.phase_24 sch ff_-40_1.89 phase_sch
unmet ota.phase_24 pex ss_125_1.71 phase_ss

# ---------------------------------------------------------------- filter (ladder + tuning)
unmet filter.gain_pb sch tt_27_1.80 rout
unmet filter.gain_pb sch ss_125_1.71 rout
unmet filter.gain_pb sch ff_-40_1.89 rout
unmet filter.gain_pb sch mc deadzone
unmet filter.gain_pb pex tt_27_1.80 rout
unmet filter.gain_pb pex ss_125_1.71 rout
unmet filter.gain_pb pex ff_-40_1.89 rout
unmet filter.gain_pb pex mc deadzone
unmet filter.ripple sch tt_27_1.80 phase_sch
unmet filter.ripple sch ss_125_1.71 phase_sch
unmet filter.ripple sch ff_-40_1.89 phase_sch
unmet filter.ripple pex tt_27_1.80 rout
unmet filter.ripple pex ss_125_1.71 rout
unmet filter.ripple pex ff_-40_1.89 rout
unmet filter.stopband sch tt_27_1.80 phase_sch
unmet filter.stopband sch ss_125_1.71 phase_sch
unmet filter.stopband sch ff_-40_1.89 phase_sch
unmet filter.stopband pex ff_-40_1.89 pexwiring
unmet filter.f3db_nom sch ss_125_1.71 gm_chord
unmet filter.f3db_nom sch ff_-40_1.89 gm_chord
unmet filter.f3db_nom sch mc deadzone
unmet filter.f3db_nom pex ss_125_1.71 pexwiring
unmet filter.f3db_nom pex ff_-40_1.89 pexwiring
unmet filter.f3db_nom pex mc deadzone
unmet filter.fc_min sch ff_-40_1.89 n_lock
unmet filter.fc_min pex ff_-40_1.89 n_lock
unmet filter.fc_max sch ss_125_1.71 p_headroom
unmet filter.fc_max pex ss_125_1.71 p_headroom
unmet filter.fc_max pex tt_27_1.80 p_headroom
unmet filter.thd sch tt_27_1.80 deadzone
unmet filter.thd sch ss_125_1.71 deadzone
unmet filter.thd sch ff_-40_1.89 deadzone
unmet filter.thd pex tt_27_1.80 deadzone
unmet filter.thd pex ss_125_1.71 deadzone
unmet filter.thd pex ff_-40_1.89 deadzone
unmet filter.cm_dgain sch tt_27_1.80 deadzone
unmet filter.cm_dgain sch ss_125_1.71 deadzone
unmet filter.cm_dgain sch ff_-40_1.89 deadzone
unmet filter.dr sch tt_27_1.80 noise
unmet filter.dr sch ss_125_1.71 noise
unmet filter.dr sch ff_-40_1.89 noise

# ---------------------------------------------------------------- tuning
unmet tuning.spur hand hand spur_hand
unmet tuning.power hand hand iq_budget
unmet tuning.power sch tt_27_1.80 iq_budget
unmet tuning.power sch ss_125_1.71 iq_budget
unmet tuning.power sch ff_-40_1.89 iq_budget
unmet tuning.power pex tt_27_1.80 iq_budget
unmet tuning.power pex ss_125_1.71 iq_budget
unmet tuning.power pex ff_-40_1.89 iq_budget

# ---------------------------------------------------------------- r2r (the ladder's second OTA, issue 13)
unmet r2r.thd sch tt_27_1.80 r2r_swing
unmet r2r.thd sch ss_125_1.71 r2r_swing
unmet r2r.out_hi sch ss_125_1.71 r2r_swing

# ---- restored limits and new views (issue 21 part 1)
reason proto_margin "filter/hand.tcl step a takes the smallest stopband edge (rounded up to 1e-3) that reaches the prototype's attenuation, with a ripple of exactly its Ap: the ideal gm-C response sits on both (ripple 0.1000 dB, 45.02 dB at the edge) and leaves nothing for the realisation. Rounding the capacitors to 16 fF MIM units in even counts with the OTA pin capacitances absorbed (step d) alone moves them to 0.150 dB and 44.62 dB (the notches move with the C2/CL2, C4/CL4 products); the extracted filter adds wiring and Gm errors (pexwiring, gm_chord): 41.3 dB at tt 27 C and at ss 125 C 1.71 V. Fix: synthesise the prototype with margin under the requirement (less ripple, a stopband edge chosen for more attenuation than required) when the ladder is re-sized for the r2r OTA (a later issue)"
reason power_hand "r2r/hand.tcl section 8 at its worst of the 45 points, fs 125 C 1.89 V: 8 OTAs (7 in the ladder + 1 replica) x 56.0 uA x 1.89 V = 0.847 mW plus the tuning loop's share 0.187 mW (tuning/hand.tcl's estimate: one integrating amplifier 15 uW, clock drivers for four 1 pF loads at the 12 MHz top clock 171 uW) = 1.034 mW (typical 0.969 mW). The hand Iq (square-law fold sources, lambda at |VDS| 0.9 V) sits 8 % above the simulated at typical (55.5 against 51.3 uA); the simulated OTAs with the same loop share draw 0.88-0.93 mW at the CI points (row r2r.power, view sch). Fix: reconcile the hand Iq with the simulated one (the fold sources' output conductance), and replace the clock drivers' estimate by the clock generator's simulated supply current when the ladder with its loops is simulated (a later issue)"
unmet filter.ripple hand hand proto_margin
unmet filter.stopband hand hand proto_margin
unmet filter.stopband pex tt_27_1.80 proto_margin
unmet filter.stopband pex ss_125_1.71 proto_margin
unmet r2r.power hand hand power_hand
reason power_hot "rail-to-rail OTA power at sf 125 C 1.89 V in the full run (r2r/DATASHEET.md, r2r/bench.tcl -set full -seeds 30 at 9e43158): 8 OTAs x 54.34 uA (simulated) x 1.89 V = 0.822 mW plus the tuning loop's hand share 0.186 mW = 1.008 mW. The per-OTA row r2r.iq passes there (its 55.6 uA budget is (1.0 - 0.2 mW)/1.8 V/8), but at 1.89 V the OTAs and the loop share both scale with the supply, and the loop share is the hand estimate of the clock drivers (171 uW of it) for the 12 MHz top clock. Fix: the clock generator's simulated supply current in place of the estimate when the ladder with its loop is simulated (issue 24), or the OTA's fold current trimmed by 1 % at the hot corners"
fullrun r2r.power sch * power_hot
