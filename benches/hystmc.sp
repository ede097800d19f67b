* hystmc: hysteresis at the default code 01 from INP and Q, one triangle
.include ../blocks/bias.spice
.include ../blocks/hysdac.spice
.include ../blocks/schmitt.spice
.include ../blocks/steer.spice
.include ../blocks/outbuf.spice
.param vdd=1.8
.include hyst_rig.spice
.include hyst_triangle.spice

.control
set num_threads=1
save v(inp) v(q) v(vcm) v(vdd)
op
let vcm0 = v(vcm)
let half = v(vdd)/2
set vcm0 = "$&vcm0"
set half = "$&half"
alterparam vmid = $vcm0
reset
* A 5 ns step is 0.15 mV of the triangle, well under the threshold's resolution.
tran 5n 40u 0 5n

* a failed measure keeps the old value, so clear each one first
let vup = 0
let vdn = 0
meas tran vup find v(inp) when v(q)=$half rise=1
meas tran vdn find v(inp) when v(q)=$half fall=2
if vup > 0 and vdn > 0 and vdn < vup
  let hyst_mv = (vup - vdn)*1e3
  let vup_mv = (vup - v(vcm)[0])*1e3
  let vdn_mv = (v(vcm)[0] - vdn)*1e3
  echo "vup_mv = $&vup_mv"
  echo "vdn_mv = $&vdn_mv"
  echo "hyst_mv = $&hyst_mv"
end
.endc
.end
