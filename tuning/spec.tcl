# Tuning-loop specification table (frozen at milestone one).
spec::row tuning.spur -unit dBc -max -60 -requirement "(none)" \
    -revised "new row: clock spur at fclk on the filter output, from Vc ripple" \
    -at {hand:one sch:pvt} -meas {hand hand.spur_dbc sch spur.spur_dbc}
spec::row tuning.settle -unit us -max 100 -scale 1e6 -requirement "(thesis fig. 3.10: settles)" \
    -revised "new row: start-up settling of Vcn/Vcp to 1 %; tuning/bench.tcl runs a point not settled within its 40 us transient again to 110 us, so a loop still moving past 100 us reports more than 100 us" \
    -at {hand:one sch:pvt} -meas {hand hand.t_settle sch loop.t_settle}
# tuning.fclk_24 (fclk for a 2.4 MHz cutoff <= 20 MHz) is removed: its only view was the hand
# analysis, where fclk_24 = fclk_nom x 2.4 MHz / fc is 12 MHz by construction (C_sc = Gm/fclk
# sets fc proportional to fclk), so it could not fail. The simulated clock for 2.4 MHz is
# core/bench.tcl's tune.fclk_24 (run/filter/<view>/tune.res, from the cutoff at fclk 6/10/15
# MHz, all below 20 MHz); the tuning range itself is judged by filter.fc_min/filter.fc_max.
spec::row tuning.power -unit mW -max 1.0 -scale 1e3 -requirement "<= 1.0 mW (thesis 0.75 mW)" -revised "" \
    -at {hand:one sch:pvt pex:pvt} -meas {hand hand.p_total sch power.p_total pex power.p_total}
