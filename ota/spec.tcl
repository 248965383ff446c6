# OTA specification table (frozen at milestone one; see docs/milestone1.md).
# Rows checked on the hand view now; sch/pex rows take their figures from the OTA benches.
spec::row ota.gm_typ -unit uA/V -min 9 -max 11 -scale 1e6 \
    -requirement "37.5 uA/V (thesis tt)" \
    -revised "10 uA/V +/-10 %: each composite idles at Gm*w/2 (hand), so 1.0 mW over 10 OTAs with w = 0.75 V allows Gm <= ~10 uA/V" \
    -at {sch:pvt pex:pvt} -meas {sch ota.gm pex ota.gm}
spec::row ota.eps_worst -unit % -max 4 -requirement "+/-4 % over CM 0.2-1.6 V" -revised "" \
    -at {sch:pvt sch:mc pex:pvt pex:mc} -meas {sch ota.eps_worst pex ota.eps_worst}
spec::row ota.np_match -unit % -max 1 -scale 100 -requirement "GmN = GmP (eq. 2.26)" -revised "" \
    -at {hand:one sch:pvt} -meas {hand hand.np_eq_err sch ota.np_err}
spec::row ota.vcn_headroom -unit V -min 0.15 -requirement "Vcn inside the 1.8 V rails" \
    -revised "new row: Vcn_max <= VDDmin - 0.15 V (integrator output swing)" \
    -at {hand:one} -meas {hand hand.vcn_headroom}
spec::row ota.vcp_headroom -unit V -min 0.15 -requirement "Vcp inside the 1.8 V rails" \
    -revised "new row: Vcp_min >= 0.15 V (integrator output swing)" \
    -at {hand:one} -meas {hand hand.vcp_headroom}
spec::row ota.dead_zone -unit V -max 0 -requirement "N and P cells overlap (fig. 2.11)" \
    -revised "new row: 2VtN - (VDD - 2|VtP|) <= 0 or the V-I curve has a gap at the signal ground" \
    -at {hand:one} -meas {hand hand.dead_max}
spec::row ota.cm_lo -unit V -max 0.2 -requirement "CM 0.2 V (requirement)" -revised "" \
    -at {hand:one} -meas {hand hand.cm_lo}
spec::row ota.cm_hi -unit V -min 1.6 -requirement "CM 1.6 V (requirement)" -revised "" \
    -at {hand:one} -meas {hand hand.cm_hi}
spec::row ota.iq -unit uA -max 45 -scale 1e6 -requirement "0.75 mW/7 OTAs (thesis)" \
    -revised "from the 1.0 mW budget: (1.0 mW - 0.2 mW tuning) / 1.8 V / 10 OTAs" \
    -at {hand:one sch:pvt} -meas {hand hand.iq_typ sch ota.iq}
spec::row ota.gm_rout -unit V/V -min 357 -requirement "(none)" \
    -revised "new row: filter/hand sens.min_gmrout = 357 keeps ripple <= Ap + 0.1 dB and gain within 0.1 dB" \
    -at {sch:pvt pex:pvt} -meas {sch ota.gm_rout pex ota.gm_rout}
spec::row ota.phase_24 -unit deg -min -0.47 -max 0.47 -requirement "(none)" \
    -revised "new row: filter/hand sens.max_tau_s = 0.658 ns (+0.5 dB peaking) is 0.47 deg per OTA at the cutoff; checked at the top cutoff. Two-sided since the divider feed-forward capacitors (ota/draw.tcl CF1/CF4) can overshoot into a lead: a lead lowers each integrator's Q as a lag raises it (Q_int = -1/tan(phase)), so the same tolerance holds on |phase|" \
    -at {sch:pvt pex:pvt} -meas {sch ota.phase_24 pex ota.phase_24}
