# A test table for the spec checker (not a block's table).
spec::row t.gain -unit dB -min -6.5 -max -5.5 -requirement "-6 dB" -at {hand:one sch:pvt pex:pvt} \
    -meas {hand hand.gain sch ac.gain pex ac.gain}
spec::row t.gm -unit uA/V -min 36 -requirement "37.5" -scale 1e6 -at {sch:pvt sch:mc pex:pvt pex:mc} -meas {sch dc.gm pex dc.gm}
