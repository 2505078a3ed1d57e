ixtrak_15t__clkbuf_16 rise and fall balance

.param slew=0.1n

vpwr vpwr 0 {vdd}
va a 0 pulse(0 {vdd} 0.5n {slew/0.6} {slew/0.6} 2n 4n)
xdut a 0 0 vpwr vpwr x ixtrak_15t__clkbuf_16
cload x 0 100f

.tran 1p 4n

.meas tran tr trig v(x) val={0.2*vdd} rise=1 targ v(x) val={0.8*vdd} rise=1
.meas tran tf trig v(x) val={0.8*vdd} fall=1 targ v(x) val={0.2*vdd} fall=1
.meas tran tr_ps param='tr*1e12'
.meas tran tf_ps param='tf*1e12'
.meas tran balance_pct param='100*abs(tr - tf)/min(tr, tf)'

.end
