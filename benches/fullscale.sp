* fullscale: supply power at the top of the input range, from the operating point
.include ../blocks/asdm.spice
.param vdd=1.8 cpd=2p iin=2u

.include normal_mode.spice

* PHOTOCURRENT
IPD pd 0 {iin}

* STEP CONTROL
* trtol=1 as in the main bench, so the error control does not step across a trip.
.option trtol=1

.control
set num_threads=1
save v(vdd) i(vdd) v(out) v(xdut.vint)

* The run starts from the operating point, not from .ic, so a loop that cannot balance
* its input is found wherever the operating point leaves it. ngspice reaches that point
* only through its transient fallback, and the measure starts 30 us later. The 4 ns
* bound is the main bench's, for the same trip.
tran 0.5n 60u 0 4n

* a failed measure keeps the old value, so clear each one first
let ivdd = 0
let vsup = 0
let outhigh = -1
let vint_mean = -1
meas tran ivdd avg i(vdd) from=30u to=60u
meas tran vsup avg v(vdd) from=30u to=60u
meas tran outhigh avg v(out) from=30u to=60u
meas tran vint_mean avg v(xdut.vint) from=30u to=60u
if ivdd < 0 and vsup > 0 and outhigh >= 0 and vint_mean >= 0
  let power_uw = -1e6*vsup*ivdd
  let out_high_pct = 100*outhigh/vsup
  echo "power_uw = $&power_uw"
  echo "out_mean_pct = $&out_high_pct"
  echo "vint_mean_v = $&vint_mean"
end
.endc
.end
