* steer_common: net charge into X per cycle of Q, and the common node IFB over the cycle
.param vdd=1.8 vcm=0.86

* SUPPLY AND FEEDBACK CURRENT
VDD vdd 0 {vdd}
IIFB vdd ifb 2u

* OUTPUTS HELD AT VCM
* 0.86 V is VCM as the bias block gives it at tt; the on switch's overdrive is VCM itself,
* so a lower level would overstate its drop.
VX x 0 {vcm}
VPARK park 0 {vcm}

* Q AT 1 MHZ
* Q is high for 500 ns a cycle between the 50% points of its 1 ns edges.
VQ qs 0 PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
RQ qs q 100

xdut vdd 0 q ifb x park steer

* Tighten the charge tolerance: ngspice's default of 10 fC leaves about 1 fC of
* error in the charge integrals, larger than the charge measured.
.option chgtol=1e-18

.control
set num_threads=1
save v(ifb) i(vx)
tran 0.1n 4.5u 0 1n

* IFB settled in each state, its whole swing over the cycle from 3.25 us with
* both edges, and the charge over that cycle
* A failed measure keeps the old value, so clear each one first.
let ifb_low = 0
let ifb_high = 0
let ifb_pp = -1
let qx = 0
meas tran ifb_low avg v(ifb) from=3.2u to=3.45u
meas tran ifb_high avg v(ifb) from=3.7u to=3.95u
meas tran ifb_pp pp v(ifb) from=3.25u to=4.25u
meas tran qx integ i(vx) from=3.25u to=4.25u

* A gap between the switches lets the source charge IFB towards VDD, so the
* figure is the swing over the whole cycle and not the settled step alone.
if ifb_low > 0 and ifb_high > 0 and ifb_pp >= 0
  let step_mv = 1000*abs(ifb_high - ifb_low)
  let common_mv = 1000*ifb_pp
  echo "step_mv = $&step_mv"
  echo "common_mv = $&common_mv"
end

* X takes the 2 uA while Q is high, 500 ns a cycle: the rest is injection and skew.
if qx ne 0
  let signed_fc = 1e15*(qx - 2u*500n)
  let charge_fc = abs(signed_fc)
  echo "signed_fc = $&signed_fc"
  echo "charge_fc = $&charge_fc"
end
.endc
.end
