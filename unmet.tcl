# The unmet list: every spec row x view x point that fails at the CI points today, with its
# engineering reason (lib/unmet.tcl reads it; `make test` gates on it and prints it with the
# run's values; `make release` refuses while it holds a row). Limits, brief figures and measured
# values come from the spec tables and the run, never from here. Point "mc": the row's Monte
# Carlo seeds (listed when any seed fails).
#   reason NAME TEXT
#   unmet ROW VIEW POINT REASON
# No limit moves here; a row leaves the list when it passes (the gate then fails on the stale
# entry until it is removed).

reason deadzone "thesis N/P OTA in sky130 at 1.8 V: 2VtN + 2|VtP| of the lvt pair (chord, W 5 L 1) is 2.20 V at tt -40 C, 2.41 V ss -40 C, 2.42 V sf -40 C, 1.81 V tt 27 C against VDD 1.8 V, so neither cell conducts at the 0.9 V signal ground: the OTA is class-B there, its V-I curve kinks at zero input (linearity, THD, CM flatness, small-signal response under mismatch); native nfet_03v3_nvt closes only the N side (docs/milestone1.md, ota/nvt_study.md); the ladder's second OTA is issue 13"
reason vtfloor "same Vt sum as the dead zone: Vcn must exceed 2VtN + |VtP| before any Gm flows and Vcp must stay below VDD - 2|VtP| - VtN, so the controls leave the 0.15 V rail margin at cold and slow corners, and the linear windows 2VtN..2VtN+w, VDD-2|VtP|-w..VDD-2|VtP| (w 0.75 V) move with Vt off the brief's 0.2-1.6 V CM range; no sizing removes the floor (docs/milestone1.md section 2, finding 1)"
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
