# Rail-to-rail OTA (r2r) specification table: the thesis OTA's rows (ota/spec.tcl) that a
# ladder OTA must meet, with the same limits where the requirement or the filter sets them, plus the
# rows of the third-order thesis's principle (abstract: Gm flat over CM, tuning range).
# Figures from r2r/bench.tcl (run/r2r/<view>/r2r.res) and r2r/hand.tcl (run/r2r/hand/hand.res).
spec::row r2r.gm_typ -unit uA/V -min 9 -max 11 -scale 1e6 \
    -requirement "10 uA/V (ota.gm_typ, the ladder's Gm)" \
    -revised "same Gm and tolerance as the thesis OTA (ota/spec.tcl): the ladder's capacitors stay; Gm at CM 0.9 V with vt tuned for 10 uA/V at CM VDD/2" \
    -at {sch:pvt sch:mc} -meas {sch r2r.gm}
spec::row r2r.eps_worst -unit % -max 4 -requirement "+/-4 % over CM 0.2-1.6 V" -revised "" \
    -at {sch:pvt sch:mc} -meas {sch r2r.eps_worst}
spec::row r2r.gmcm_dev -unit % -max 4 -scale 100 -requirement "(none; the third-order thesis, abstract: +/-3 % over CM 0-1.8 V)" \
    -revised "new row: Gm(CM)/Gm(0.9 V) within +/-4 % at CM 0.2-1.6 V (the requirement's eps tolerance), so the ladder's response does not move with the input CM" \
    -at {sch:pvt sch:mc} -meas {sch r2r.gmcm_dev}
spec::row r2r.tune_lo -unit x -max 0.8 -requirement "loops cover Gm 0.8-1.2 x nominal" -revised "" \
    -at {sch:pvt} -meas {sch r2r.tune_lo}
spec::row r2r.tune_hi -unit x -min 1.2 -requirement "loops cover Gm 0.8-1.2 x nominal" -revised "" \
    -at {sch:pvt} -meas {sch r2r.tune_hi}
spec::row r2r.iq -unit uA -max 55.6 -scale 1e6 -requirement "0.75 mW/7 OTAs (thesis)" \
    -revised "from the 1.0 mW budget: (1.0 mW - 0.2 mW tuning) / 1.8 V / 8 OTAs (7 in the ladder + 1 replica: one tuning control, vt)" \
    -at {hand:one sch:pvt} -meas {hand hand.iq_typ sch r2r.iq}
spec::row r2r.gm_rout -unit V/V -min 357 -requirement "(none)" \
    -revised "new row (as ota.gm_rout): filter/hand sens.min_gmrout = 357 keeps ripple <= Ap + 0.1 dB and gain within 0.1 dB" \
    -at {sch:pvt sch:mc} -meas {sch r2r.gm_rout}
spec::row r2r.phase_24 -unit deg -min -0.47 -max 0.47 -requirement "(none)" \
    -revised "new row (as ota.phase_24): filter/hand sens.max_tau_s = 0.658 ns (+0.5 dB peaking) is 0.47 deg per OTA at the top cutoff; two-sided (the lead capacitor CDG can overshoot)" \
    -at {sch:pvt sch:mc} -meas {sch r2r.phase_24}
spec::row r2r.thd -unit dB -max -40 -strict {max} -requirement "< -40 dB at 1.4 Vpp, 100 kHz (filter)" \
    -revised "new row: the filter's THD limit on one OTA closed as a lossy integrator (v2 = out, pole 2 MHz) at 1.4 Vpp, 100 kHz" \
    -at {sch:pvt} -meas {sch r2r.thd}
spec::row r2r.power -unit mW -max 1.0 -scale 1e3 -requirement "1.0 mW (thesis 0.75 mW)" \
    -revised "limit as the requirement's, at every PVT point: hand, the worst of the 45 points; sch, what is built: the 8 OTAs (7 in the ladder + 1 replica) from the simulated supply current (r2r.iq, its 1 uA bias included) x VDD at each point, plus the tuning loop's share from the hand analysis at the same point (r2r/hand.tcl section 8: one integrating amplifier x VDD, its clock x VDD^2); the simulated ladder with its loops comes with the later ladder issues" \
    -at {hand:one sch:pvt} -meas {hand hand.power_worst sch r2r.power}
spec::row r2r.out_lo -unit V -max 0.35 -requirement "(none; ladder nodes at 0.9 +/- 0.55 V)" \
    -revised "new row: the output range over which Gm stays within 2 % of its mid-rail value reaches down to 0.35 V, the low end of the ladder nodes' 0.9 +/- 0.55 V swing (the integrator output swing the thesis OTA's rows ota.vcn_headroom/vcp_headroom assume)" \
    -at {sch:pvt} -meas {sch r2r.out_lo}
spec::row r2r.out_hi -unit V -min 1.45 -requirement "(none; ladder nodes at 0.9 +/- 0.55 V)" \
    -revised "new row: as r2r.out_lo, the top of the ladder nodes' swing, 1.45 V" \
    -at {sch:pvt} -meas {sch r2r.out_hi}
