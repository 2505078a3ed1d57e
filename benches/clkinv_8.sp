ixtrak_15t__clkinv_8 input charge, delays and transitions against its Liberty

* the fourth slew (20 to 80 %) and the fifth load of the tables
.param slew=0.1224745n load=0.1082404p
.param ramp={slew/0.6}
.param slow=2n

vpwr vpwr 0 {vdd}

* charge over swing, output open
vq aq 0 pwl(0 0 1n 0 {1n + slow} {vdd} 11n {vdd} {11n + slow} 0)
xcharge aq 0 0 vpwr vpwr yq ixtrak_15t__clkinv_8

* input rises at 1 ns and falls at 11 ns
va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 11n {vdd} {11n + ramp} 0)
xdut a 0 0 vpwr vpwr y ixtrak_15t__clkinv_8
cload y 0 {load}

* balance: 0.1 ns input ramp (20 to 80 %), the last load of the starting index
vb ab 0 pwl(0 0 1n 0 {1n + 0.1n/0.6} {vdd} 11n {vdd} {11n + 0.1n/0.6} 0)
xbalance ab 0 0 vpwr vpwr yb ixtrak_15t__clkinv_8
cbalance yb 0 1.1261184p

.tran 1p 21n

.meas tran charge_rise integ i(vq) from=0.5n to=10.5n
.meas tran charge_fall integ i(vq) from=10.5n to=20.5n
.meas tran cap_rise_ff param='-charge_rise/vdd*1e15'
.meas tran cap_fall_ff param='charge_fall/vdd*1e15'

.meas tran fall_delay trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran rise_delay trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_slew trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran rise_slew trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
.meas tran cell_rise_ps param='rise_delay*1e12'
.meas tran cell_fall_ps param='fall_delay*1e12'
.meas tran rise_transition_ps param='rise_slew*1e12'
.meas tran fall_transition_ps param='fall_slew*1e12'
.meas tran slew_ps param='slew*1e12'
.meas tran load_ff param='load*1e15'

* rise and fall name edges of yb, which rises after ab falls
.meas tran balance_rise trig v(yb) val={0.2*vdd} rise=1 targ v(yb) val={0.8*vdd} rise=1
.meas tran balance_fall trig v(yb) val={0.8*vdd} fall=1 targ v(yb) val={0.2*vdd} fall=1
.meas tran balance_rise_ps param='balance_rise*1e12'
.meas tran balance_fall_ps param='balance_fall*1e12'
.meas tran balance_pct param='100*abs(balance_rise - balance_fall)/min(balance_rise, balance_fall)'

.end
