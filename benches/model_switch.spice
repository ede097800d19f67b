.param vmid=0.85

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p
xbias vdd 0 iref vcm parkb nb nbc pb pbc nh vcl bias

* FEEDBACK SOURCE AND SWITCHES
* The replica sink goes to PARK, where the input swap puts it in normal mode.
xfb vdd 0 pb pbc nbc ifb park fbsource
xsteer vdd 0 q ifb x park steer

* OUTPUTS HELD AT VCM
VX x 0 {vmid}
VPARK park 0 {vmid}

* Q AT 1 MHZ
* The operating point takes the DC value, Q high. The transient starts low and is
* high for 500 ns a cycle between the 50% points of its 1 ns edges.
VQ qs 0 DC {vdd} PULSE(0 {vdd} 0.5u 1n 1n 499n 1u)
RQ qs q 100

* Tighten the charge tolerance: ngspice's default of 10 fC leaves about 1 fC of
* error in the charge integral, larger than the charge measured.
.option chgtol=1e-18

.control
set num_threads=1
save v(vcm) v(vdd) v(q) i(vx)
op
let vcm0 = v(vcm)
let half = v(vdd)/2
set vcm0 = "$&vcm0"
set half = "$&half"
alterparam vmid = $vcm0
reset
echo "name value" > model_switch.txt

* FEEDBACK CURRENT WITH Q HIGH
op
set held_plot = $curplot
let i_fb = i(vx)
let q_dc = v(q)
set i_fb = "$&i_fb"
set held = 0
if q_dc > 0.99*v(vdd) and i_fb > 0
  set held = 1
end
echo "info: Q $&q_dc V, IFB into X $i_fb A"

* CHARGE OVER ONE CYCLE FROM 3.25 US
tran 0.1n 4.5u 0 1n
let q_x = 0
let t_rise = 0
let t_fall = 0
meas tran q_x integ i(vx) from=3.25u to=4.25u
meas tran t_rise when v(q)=$half rise=1 td=3.25u
meas tran t_fall when v(q)=$half fall=1 td=3.25u
let t_high = t_fall - t_rise
let i_late = 0
meas tran i_late avg i(vx) from=3.9u to=3.99u
let i_dev = i_late/{$held_plot}.i_fb - 1
echo "info: settled high current against the operating point $&i_dev"
let q_start = v(q)[0]
echo "info: Q starts at $&q_start V"
* X takes IFB while Q is high: the rest is injection and skew.
if $held = 1 and q_start < 0.01*v(vdd)[0] and q_x > 0 and t_rise > 3.25u and t_high > 0
  let q_switch = q_x - {$held_plot}.i_fb*t_high
  echo "info: Q high for $&t_high s, charge into X $&q_x C"
  echo "i_fb_a $i_fb" >> model_switch.txt
  echo "q_switch_c $&q_switch" >> model_switch.txt
end
.endc
.end
