* qdelay: quantizer delay at 10 mV overdrive, both edges
.include ../blocks/bias.spice
.include ../blocks/hysdac.spice
.include ../blocks/schmitt.spice
.include ../blocks/steer.spice
.include ../blocks/outbuf.spice
.param vdd=1.8 vmid=0.85 vup=0.9 vdn=0.8 sweep=1

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p
xbias vdd 0 iref vcm park nb nbc pb pbc nh vcl bias

* CODE PINS: 01
VHYS1 hys1s 0 0
RHYS1 hys1s hys1 100
VHYS0 hys0s 0 {vdd}
RHYS0 hys0s hys0 100

* DEVICE UNDER TEST
xhys vdd 0 nh vcm hys1 hys0 ih hysdac
xq vdd 0 inp vcm ih nb q schmitt

* LOAD ON Q
* IFB's 2 uA is parked on the bias block's PARK buffer.
xsteer vdd 0 q ifb park park steer
IIFB vdd ifb 2u
xout vdd 0 q out outbuf
COUT out 0 50f

* INPUT
* With sweep=1 a slow triangle locates both thresholds. Otherwise INP settles 100 mV
* short of each threshold and then steps 10 mV past it with a 1 ns edge.
VTRI vtri 0 pwl(0 {vmid-0.3} 20u {vmid+0.3} 40u {vmid-0.3})
VSTEP vstep 0 pwl(0 {vdn-0.2} 1u {vdn-0.2} 2u {vup-0.1} 5u {vup-0.1} 5.001u {vup+0.01} 8u {vup+0.01}
+ 9u {vup+0.2} 10u {vdn+0.1} 13u {vdn+0.1} 13.001u {vdn-0.01} 16u {vdn-0.01})
RTRI vtri inp {1k + (1 - sweep)*1e12}
RSTEP vstep inp {1k + sweep*1e12}

.control
set num_threads=1
save v(inp) v(q) v(vcm) v(vdd)

* THRESHOLDS
op
let vcm0 = v(vcm)
let half = v(vdd)/2
set vcm0 = "$&vcm0"
set half = "$&half"
alterparam vmid = $vcm0
reset
* The triangle moves 30 mV a us, so 5 ns places each threshold within 0.15 mV.
tran 5n 40u 0 5n

* a failed measure keeps the old value, so clear each one first
let vup = 0
let vdn = 0
meas tran vup find v(inp) when v(q)=$half rise=1
meas tran vdn find v(inp) when v(q)=$half fall=1
set ok = 1
if vup = 0 or vdn = 0 or vdn >= vup
  set ok = 0
end
set vupv = "$&vup"
set vdnv = "$&vdn"
let vinr = vup - 0.045
let vinf = vdn + 0.045
set vinr = "$&vinr"
set vinf = "$&vinf"

* STEPS
alterparam vup = $vupv
alterparam vdn = $vdnv
alterparam sweep = 0
reset
* The delay is a few ns, so the step is held at 0.2 ns through the whole run.
tran 0.2n 16u 0 0.2n
let tin_r = 0
let tq_r = 0
let tin_f = 0
let tq_f = 0
meas tran tin_r when v(inp)=$vinr rise=1 td=4.9u
meas tran tq_r when v(q)=$half rise=1 td=4.9u
meas tran tin_f when v(inp)=$vinf fall=1 td=12.9u
meas tran tq_f when v(q)=$half fall=1 td=12.9u
if tin_r = 0 or tq_r = 0 or tin_f = 0 or tq_f = 0
  set ok = 0
end
let rise_ns = (tq_r - tin_r)*1e9
let fall_ns = (tq_f - tin_f)*1e9
let delay_ns = max(rise_ns, fall_ns)
if rise_ns <= 0 or fall_ns <= 0
  set ok = 0
end
if $ok = 1
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "delay_ns = $&delay_ns"
end
.endc
.end
