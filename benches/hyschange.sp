* hyschange: hysteresis code stepped up and down while the loop runs at mid-scale
.include ../blocks/asdm.spice
.param vdd=1.8 cpd=2p iin=1u tup=13u

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p

* PHOTODIODE
XPD 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95f} perim={4*sqrt(cpd/0.95f)}
IPD pd 0 {iin}

* HYSTERESIS CODE: 01, 00, 11, 00, 10, 01
* Segments of about 8, 5, 15, 7, 11 and 8 us, each a few carrier periods at its code.
* 00 to 11 and 11 to 00 are the largest steps, and they and 10 to 01 move both pins.
* At ss a 5 us second segment at 00 held only two whole periods after the step.
VHYS1 hys1s 0 pwl(0 0 {tup} 0 {tup+1n} {vdd} 28u {vdd} 28.001u 0 35u 0 35.001u {vdd} 46u {vdd} 46.001u 0)
RHYS1 hys1s hys1 100
VHYS0 hys0s 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 {tup} 0 {tup+1n} {vdd} 28u {vdd} 28.001u 0 46u 0 46.001u {vdd})
RHYS0 hys0s hys0 100

* NORMAL MODE
VTEST tests 0 0
RTEST tests test 100

* DEVICE UNDER TEST
xdut vdd 0 pd iref hys1 hys0 test out asdm
COUT out 0 50f

.ic v(xdut.vint)=0.9 v(xdut.x)=0.9

* STEP CONTROL
* trtol=1 and at most 4 ns, as in the main bench.
.option trtol=1

.control
set num_threads=1
save v(out) v(hys1) v(hys0) v(xdut.vint) v(xdut.vcm)

* STEP TO 11 AS VINT FALLS THROUGH VCM
* The step to 11 moves both pins and adds three units to IH. With VINT at VCM a
* step that disturbed IH, as the units' gates once did when they joined BR, would
* make the quantizer act at once and come nearest a double edge. The first run
* finds two falls of VINT through VCM after 11 us: the mid-scale carrier period is
* 0.8 to 1.4 us over the corners (run S3), so the 3 us to 14 us hold two.
tran 0.5n 14u 0 4n
let cross_a = 0
let cross_b = 0
meas tran cross_a when v(xdut.vint)=v(xdut.vcm) fall=1 td=11u
meas tran cross_b when v(xdut.vint)=v(xdut.vcm) fall=2 td=11u
if cross_b > cross_a and cross_a > 0
  let tup_at = cross_b + ceil((13u - cross_b)/(cross_b - cross_a))*(cross_b - cross_a)
  alterparam tup = $&tup_at
else
  echo "hyschange: no two falls of VINT through VCM after 11 us; the step to 11 stays at 13 us"
end
reset

tran 0.5n 54u 0 4n
wrdata hyschange.txt v(out) v(hys1) v(hys0)
let iin_level = @ipd[dc]
wrdata hyschange_iin.txt iin_level
.endc
.end
