ixtrak_15t__clkinv_8 nfet width sweep

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8 slew=0.1n wn=4.80
.csparam vdd={vdd}

* bin folded devices by finger width, as signoff's hsa mode does, because a bin chosen by
* total width and scaled down to one finger can give it a negative mobility
.option wnflag=1

vpwr vpwr 0 {vdd}

* 6 ns half period, so the largest load settles at ss before the next input edge
va a 0 pulse(0 {vdd} 0.5n {slew/0.6} {slew/0.6} 6n 12n)

* the last load of the starting index
xn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=6
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 nf=6
cload y 0 1.1261184p

.control
set num_threads=1
let low = 0.2*vdd
let half = 0.5*vdd
let high = 0.8*vdd
echo wn tr_ps tf_ps tpd_rise_ps tpd_fall_ps balance_pct

* steps of 0.03 keep each of the six fingers on the 0.005 grid
let k = 0
while k <= 130
  let wn = 3.30 + 0.03*k
  alterparam wn = $&wn
  reset
  tran 1p 12.5n

  meas tran tr trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
  meas tran tf trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
  meas tran tpd_rise trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
  meas tran tpd_fall trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1

  let tr_ps = tr*1e12
  let tf_ps = tf*1e12
  let tpd_rise_ps = tpd_rise*1e12
  let tpd_fall_ps = tpd_fall*1e12
  let shorter = tr_ps
  if tf_ps < tr_ps
    let shorter = tf_ps
  end
  let balance_pct = 100*abs(tr_ps - tf_ps)/shorter
  echo $&wn $&tr_ps $&tf_ps $&tpd_rise_ps $&tpd_fall_ps $&balance_pct
  destroy all
  let k = k + 1
end
.endc

.end
