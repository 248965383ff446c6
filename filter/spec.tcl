# Filter (ladder + tuning, as one block) specification table, frozen at milestone one.
# Tolerances come from filter/hand.tcl's sensitivities (docs/milestone1.md).
# No hand view: the passband (DC) gain of a doubly terminated ladder with equal terminations
# is -6.02 dB for any capacitor values (filter/hand.tcl's rounded.gain_dB is that by synthesis,
# unit rounding included), so a hand row could not fail; the simulated views judge it.
spec::row filter.gain_pb -unit dB -min -6.32 -max -5.72 -requirement "-6 dB (equal terminations)" \
    -revised "tolerance +/-0.3 dB added: one OTA 5 % off moves it 0.21 dB, Gm*Rout at its minimum 0.09 dB" \
    -at {sch:pvt sch:mc pex:pvt pex:mc} -meas {sch ac.gain_pb pex ac.gain_pb}
# Ripple and stopband: the requirement is the prototype chosen in filter/hand.tcl (step a,
# docs/milestone1.md section 3): Ap = 0.1 dB, As = 45 dB, as written.
spec::row filter.ripple -unit dB -max 0.1 -requirement "prototype Ap = 0.1 dB" -revised "" \
    -at {hand:one sch:pvt pex:pvt} -meas {hand hand.rounded.ripple_dB sch ac.ripple pex ac.ripple}
spec::row filter.stopband -unit dB -min 45 -requirement "prototype As = 45 dB" -revised "" \
    -at {hand:one sch:pvt pex:pvt} -meas {hand hand.rounded.stop_dB sch ac.stop pex ac.stop}
spec::row filter.f3db_nom -unit MHz -min 1.9 -max 2.1 -scale 1e-6 \
    -requirement "2 MHz (thesis), tunable 1.6-2.4 MHz" \
    -revised "new row: cutoff accuracy +/-5 % at the nominal fclk (replica match 1 %, C_sc/C 0.5 %, excess phase 1.2 %, Rout 0.2 %)" \
    -at {hand:one sch:pvt sch:mc pex:pvt pex:mc} -meas {hand hand.rounded.f3db_Hz sch ac.f3db pex ac.f3db}
spec::row filter.fc_min -unit MHz -max 1.6 -scale 1e-6 -requirement "tunable down to 1.6 MHz by fclk" -revised "" \
    -at {sch:pvt pex:pvt} -meas {sch tune.fc_min pex tune.fc_min}
spec::row filter.fc_max -unit MHz -min 2.4 -scale 1e-6 -requirement "tunable up to 2.4 MHz by fclk" -revised "" \
    -at {sch:pvt pex:pvt} -meas {sch tune.fc_max pex tune.fc_max}
spec::row filter.thd -unit dB -max -40 -strict {max} -requirement "< -40 dB at 1.4 Vpp diff, 100 kHz" -revised "" \
    -at {sch:pvt pex:pvt} -meas {sch thd.thd pex thd.thd}
spec::row filter.cm_dgain -unit dB -max 0.5 -requirement "gain flat over CM (thesis fig. 4.15)" \
    -revised "new row: passband gain change over input CM 0.2-1.6 V" \
    -at {sch:pvt} -meas {sch cm.dgain}
spec::row filter.dr -unit dB -min 50 -requirement "1.4 Vpp input range (publish DR)" \
    -revised "new row: DR at 1.4 Vpp over the passband noise; limit from filter/noise.tcl less margin" \
    -at {hand:one sch:pvt} -meas {hand noise.dr_db sch noise.dr_db}
spec::row filter.osc_pp -unit mV -max 1 -scale 1e3 -requirement "(none: a filter must be stable)" \
    -revised "new row: no input, a 100 nA x 100 ns current kick into out at 1 us must decay: p-p of out over 15..20 us (core/bench.tcl thd), 1 mV = well under the smallest test signal" \
    -at {sch:pvt pex:pvt} -meas {sch thd.osc_pp pex thd.osc_pp}
