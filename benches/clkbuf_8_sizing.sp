ixtrak_15t__clkbuf_8 nfet width sweep

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8 slew=0.1n wn1=1.1 wn2=2.88
.csparam vdd={vdd}

* bin folded devices by finger width, as signoff's hsa mode does, because a bin chosen by
* total width and scaled down to one finger can give it a negative mobility
.option wnflag=1

vpwr vpwr 0 {vdd}
va a 0 pulse(0 {vdd} 0.5n {slew/0.6} {slew/0.6} 2n 4n)

* first stage, with the nfet at the least that two fingers allow, because a quarter of the
* output nfet would be narrower
xn1 mid a 0 0 sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 nf=2
xp1 mid a vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=2

* output stage
xn2 x mid 0 0 sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 nf=4
xp2 x mid vpwr vpwr sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 nf=4
cload x 0 100f

.control
set num_threads=1
let low = 0.2*vdd
let half = 0.5*vdd
let high = 0.8*vdd
echo wn2 wn1 tr_ps tf_ps tpd_rise_ps tpd_fall_ps balance_pct

* steps of 0.02 keep each of the four fingers on the 0.005 grid
let k = 0
while k <= 120
  let wn2 = 2.20 + 0.02*k
  let wn1 = 1.1
  alterparam wn2 = $&wn2
  reset
  tran 1p 4n

  meas tran tr trig v(x) val=$&low rise=1 targ v(x) val=$&high rise=1
  meas tran tf trig v(x) val=$&high fall=1 targ v(x) val=$&low fall=1
  meas tran tpd_rise trig v(a) val=$&half rise=1 targ v(x) val=$&half rise=1
  meas tran tpd_fall trig v(a) val=$&half fall=1 targ v(x) val=$&half fall=1

  let tr_ps = tr*1e12
  let tf_ps = tf*1e12
  let tpd_rise_ps = tpd_rise*1e12
  let tpd_fall_ps = tpd_fall*1e12
  let shorter = tr_ps
  if tf_ps < tr_ps
    let shorter = tf_ps
  end
  let balance_pct = 100*abs(tr_ps - tf_ps)/shorter
  echo $&wn2 $&wn1 $&tr_ps $&tf_ps $&tpd_rise_ps $&tpd_fall_ps $&balance_pct
  destroy all
  let k = k + 1
end
.endc

.end
