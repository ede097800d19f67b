.param vmid=0.85 t1=1u t2=2u t3=3u t4=4u v0=0.85 v1=0.85 v2=0.85 v3=0.85 v4=0.85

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

* QUANTIZER AND ITS LOAD
xhys vdd 0 nh vcm hys1 hys0 ih hysdac
xq vdd 0 inp vcm ih nb q schmitt
xout vdd 0 q out outbuf
COUT out 0 50f

* FEEDBACK PATH
* X is held at VCM and its source's current is the one measured. IFB is parked on
* the bias block's PARK buffer while Q is low, which also takes the replica sink as
* the input swap does in normal mode.
xfb vdd 0 pb pbc nbc ifb park fbsource
xsteer vdd 0 q ifb x park steer
VX x 0 {vmid}

* INPUT
* VINT through the OTA's output resistance, one five-point waveform set from .control.
* Levels and crossings are read on VINS, the source side of RIN, because the input
* pair kicks INP by about a millivolt at each Q edge, and at ss by some 80 uV while the
* quantizer regenerates on a slow ramp, before INP itself reaches the threshold.
VIN vins 0 pwl(0 {v0} {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4})
RIN vins inp 1k

* Trapezoidal integration rings in the current of a source that holds a node with
* capacitance on it, which would cross half of IFB many times over, so Gear is used.
* The default charge tolerance of 10 fC exceeds the charge on every logic node and
* leaves their edges without step control: the delays then read 0.4 ns short.
.option method=gear chgtol=1e-18 trtol=1

.control
set num_threads=1
save v(vins) v(q) v(out) v(vcm) v(vdd) i(vx)
op
let vcm0 = v(vcm)
let half = v(vdd)/2
set vcm0 = "$&vcm0"
set half = "$&half"
alterparam vmid = $vcm0
echo "name value" > model_quantizer.txt
set ok = 1

* TRIANGLE
* 300 mV about VCM at 30 mV/us, as the qdelay bench sweeps it
let low = vcm0 - 0.3
let high = vcm0 + 0.3
set low = "$&low"
set high = "$&high"
alterparam v0 = $low
alterparam t1 = 20u
alterparam v1 = $high
alterparam t2 = 40u
alterparam v2 = $low
alterparam t3 = 41u
alterparam v3 = $low
alterparam t4 = 42u
alterparam v4 = $low
reset
* 5 ns places each threshold within 0.15 mV on this slope.
tran 5n 40u 0 5n
let up_sweep = 0
let down_sweep = 0
meas tran up_sweep find v(vins) when v(q)=$half rise=1
meas tran down_sweep find v(vins) when v(q)=$half fall=1
if up_sweep = 0 or down_sweep = 0 or down_sweep >= up_sweep
  set ok = 0
end
set up_sweep = "$&up_sweep"
set down_sweep = "$&down_sweep"

* STATIC THRESHOLDS
* Each threshold is approached at 0.3 mV/us from 5 mV short of the triangle's, which
* reads it within about 10 uV of the DC fold. At tt, 1 mV/us reads 25 uV above
* 0.3 mV/us and 30 mV/us reads 0.44 mV above. At ss the fall regenerates for some
* 80 ns on a slow ramp, so the triangle's lower threshold lies about 2 mV beyond the
* static one. A DC sweep cannot be used: every point falls back to gmin stepping,
* lands on either branch and takes 0.15 s.
* Q is first set by a level beyond the other threshold, and INP moves from there at
* the triangle's 30 mV/us, since a faster move would shift the threshold it nears.
foreach rising 1 0
  if $rising = 1
    let start = $up_sweep - 5m
    let beyond = $down_sweep - 0.05
    let finish = start + 6m
  else
    let start = $down_sweep + 5m
    let beyond = $up_sweep + 0.05
    let finish = start - 6m
  end
  let moved = abs(start - beyond)/30e3
  let held = moved + 0.5u
  let ramped = held + 20u
  let after = ramped + 1u
  set start = "$&start"
  set beyond = "$&beyond"
  set finish = "$&finish"
  set moved = "$&moved"
  set held = "$&held"
  set ramped = "$&ramped"
  set after = "$&after"
  alterparam v0 = $beyond
  alterparam t1 = $moved
  alterparam v1 = $start
  alterparam t2 = $held
  alterparam v2 = $start
  alterparam t3 = $ramped
  alterparam v3 = $finish
  alterparam t4 = $after
  alterparam v4 = $finish
  reset
  tran 1n $ramped 0 10n
  let level = 0
  if $rising = 1
    meas tran level find v(vins) when v(q)=$half rise=1 td=$moved
    set up_static = "$&level"
  else
    meas tran level find v(vins) when v(q)=$half fall=1 td=$moved
    set down_static = "$&level"
  end
  if level = 0
    set ok = 0
  end
end
if $up_static <= $down_static
  set ok = 0
end

* FEEDBACK CURRENT IN THIS RIG
* Q high, from a level above the upper threshold
let beyond = $up_sweep + 0.05
set beyond = "$&beyond"
alterparam v0 = $beyond
reset
op
let i_fb = i(vx)
if i_fb <= 0
  set ok = 0
end
let half_fb = i_fb/2
set i_fb = "$&i_fb"
set half_fb = "$&half_fb"

* DELAYS AT THE LOOP'S SLOPES
* Slopes of 0.1 to 1.9 uA into 4.2 pF. INP is set beyond the other threshold, moved
* to 60 mV short of the static threshold and held for 500 ns, then ramped through
* it and on for 200 ns. OUT's lag behind the current into X is taken on the same edge.
set index = 0
foreach current 0.1u 0.5u 1.0u 1.5u 1.9u
  let index = $index + 1
  set index = "$&index"
  let slope = $current/4.2p
  set slope = "$&slope"
  set measured = 1
  foreach rising 1 0
    if $rising = 1
      let beyond = $down_static - 0.05
      let start = $up_static - 0.06
      let finish = $up_static + $slope*200n
    else
      let beyond = $up_static + 0.05
      let start = $down_static + 0.06
      let finish = $down_static - $slope*200n
    end
    let t_end = 1u + 0.06/$slope + 200n
    set beyond = "$&beyond"
    set start = "$&start"
    set finish = "$&finish"
    set t_end = "$&t_end"
    alterparam v0 = $beyond
    alterparam t1 = 0.5u
    alterparam v1 = $start
    alterparam t2 = 1u
    alterparam v2 = $start
    alterparam t3 = $t_end
    alterparam v3 = $finish
    alterparam t4 = {$t_end + 1u}
    alterparam v4 = $finish
    reset
    tran 0.1n $t_end 0 5n
    let t_in = 0
    let t_x = 0
    let t_out = 0
    if $rising = 1
      meas tran t_in when v(vins)=$up_static rise=1 td=1u
      meas tran t_x when i(vx)=$half_fb rise=1 td=1u
      meas tran t_out when v(out)=$half rise=1 td=1u
      let delay = t_x - t_in
      let lag = t_out - t_x
      set rise_delay = "$&delay"
      set rise_lag = "$&lag"
    else
      meas tran t_in when v(vins)=$down_static fall=1 td=1u
      meas tran t_x when i(vx)=$half_fb fall=1 td=1u
      meas tran t_out when v(out)=$half fall=1 td=1u
      let delay = t_x - t_in
      let lag = t_out - t_x
      set fall_delay = "$&delay"
      set fall_lag = "$&lag"
    end
    if t_in = 0 or t_x = 0 or t_out = 0
      set measured = 0
    end
  end
  if $measured = 1
    echo "slope_$index $slope" >> model_quantizer.txt
    echo "rise_$index $rise_delay" >> model_quantizer.txt
    echo "fall_$index $fall_delay" >> model_quantizer.txt
    echo "out_rise_$index $rise_lag" >> model_quantizer.txt
    echo "out_fall_$index $fall_lag" >> model_quantizer.txt
  end
end

if $ok = 1
  echo "up_sweep_v $up_sweep" >> model_quantizer.txt
  echo "down_sweep_v $down_sweep" >> model_quantizer.txt
  echo "up_static_v $up_static" >> model_quantizer.txt
  echo "down_static_v $down_static" >> model_quantizer.txt
  echo "i_fb_rig_a $i_fb" >> model_quantizer.txt
end
.endc
.end
