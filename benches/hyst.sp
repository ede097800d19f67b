* hyst: Schmitt trigger hysteresis at the four codes
.include ../blocks/bias.spice
.include ../blocks/hysdac.spice
.include ../blocks/schmitt.spice
.include ../blocks/steer.spice
.include ../blocks/outbuf.spice
.param vdd=1.8 hys1=0 hys0=1 vmid=0.85

* SUPPLIES AND REFERENCE
* Each block has its own supply source, so its current can be read apart.
VDD vdd 0 {vdd}
VDDH vddh 0 {vdd}
VDDQ vddq 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p
xbias vdd 0 iref vcm park nb nbc pb pbc nh vcl bias

* CODE PINS
VHYS1 hys1s 0 {hys1*vdd}
RHYS1 hys1s hys1 100
VHYS0 hys0s 0 {hys0*vdd}
RHYS0 hys0s hys0 100

* DEVICE UNDER TEST
xhys vddh 0 nh vcm hys1 hys0 ih hysdac
xq vddq 0 inp vcm ih nb q schmitt

* LOAD ON Q
* IFB's 2 uA is parked on the bias block's PARK buffer, as in the loop with Q low.
xsteer vdd 0 q ifb park park steer
IIFB vdd ifb 2u
xout vdd 0 q out outbuf
COUT out 0 50f

* INPUT
* A 300 mV triangle about VCM at 30 mV/us, through the OTA's output resistance.
* It starts high, where the hysteresis current flows in full and the output units
* are in saturation, so the operating point gives IH.
VIN vins 0 pwl(0 {vmid+0.3} 1u {vmid-0.3} 20u {vmid+0.3} 40u {vmid-0.3})
RIN vins inp 1k

.control
set num_threads=1
save v(inp) v(q) v(vcm) v(vdd) i(vddq) i(vddh)

* OPERATING POINT OF THE VCM REPLICA
* The replica's PMOS sits exactly at the inverter's trip point, so its current and
* overdrive stand for ID and b0 of the Schmitt trigger's branches.
op
let vcm0 = v(vcm)
let half = v(vdd)/2
let id0 = abs(@m.xbias.xr1.msky130_fd_pr__pfet_01v8_lvt[id])
let b0 = abs(@m.xbias.xr1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xbias.xr1.msky130_fd_pr__pfet_01v8_lvt[vth])
set vcm0 = "$&vcm0"
set half = "$&half"
set id0 = "$&id0"
set b0 = "$&b0"
alterparam vmid = $vcm0
echo "code vh_v b0_v id_a ih_a" > hyst_codes.txt
set ok = 1

* CODES 00 TO 11
foreach code 0 1 2 3
  if $code = 0
    alterparam hys1 = 0
    alterparam hys0 = 0
  end
  if $code = 1
    alterparam hys1 = 0
    alterparam hys0 = 1
  end
  if $code = 2
    alterparam hys1 = 1
    alterparam hys0 = 0
  end
  if $code = 3
    alterparam hys1 = 1
    alterparam hys0 = 1
  end
  reset
  op
  let ihsum = abs(@m.xhys.xm18.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xhys.xm19.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xhys.xm20.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xhys.xm21.msky130_fd_pr__pfet_01v8[id])
  set ihsum = "$&ihsum"
  let i1 = @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let i2 = @m.xq.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
  let i3 = @m.xq.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
  let i4 = @m.xq.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
  let m1_ua = abs(i1)*1e6
  let m2_ua = abs(i2)*1e6
  let m3_ua = abs(i3)*1e6
  let m4_ua = abs(i4)*1e6
  set m1_ua = "$&m1_ua"
  set m2_ua = "$&m2_ua"
  set m3_ua = "$&m3_ua"
  set m4_ua = "$&m4_ua"
  tran 5n 40u

  * a failed measure keeps the old value, so clear each one first
  let vup = 0
  let vdn = 0
  meas tran vup find v(inp) when v(q)=$half rise=1
  meas tran vdn find v(inp) when v(q)=$half fall=2
  meas tran iq_lo avg i(vddq) from=1u to=2u
  meas tran iq_hi avg i(vddq) from=19u to=20u
  meas tran ih_lo avg i(vddh) from=1u to=2u
  * a code whose thresholds were not both found writes no row, so the post script fails
  set found = 1
  if vup = 0 or vdn = 0 or vdn >= vup
    set ok = 0
    set found = 0
  end
  let vh = vup - vdn
  if $found = 1
    echo "$code $&vh $b0 $id0 $ihsum" >> hyst_codes.txt
  end
  if $code = 1
    let hyst_mv = vh*1000
    let schmitt_ua = max(abs(iq_lo), abs(iq_hi))*1e6
    let hysdac_ua = abs(ih_lo)*1e6
    set hyst_mv = "$&hyst_mv"
    set schmitt_ua = "$&schmitt_ua"
    set hysdac_ua = "$&hysdac_ua"
    set b1_ua = "$m1_ua"
    set b2_ua = "$m2_ua"
    set b3_ua = "$m3_ua"
    set b4_ua = "$m4_ua"
  end
end

if $ok = 1
  echo "hyst_mv = $hyst_mv"
  echo "vcm_v = $vcm0"
  echo "b0_v = $b0"
  echo "id_a = $id0"
  echo "schmitt_ua = $schmitt_ua"
  echo "hysdac_ua = $hysdac_ua"
  echo "m1_ua = $b1_ua"
  echo "m2_ua = $b2_ua"
  echo "m3_ua = $b3_ua"
  echo "m4_ua = $b4_ua"
end
.endc
.end
