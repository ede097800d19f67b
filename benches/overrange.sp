* overrange: clamp level at 4 uA and recovery of the carrier back at 1 uA
.include ../blocks/asdm.spice
.param vdd=1.8 cpd=2p

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p

* PHOTODIODE: 4 UA FOR 20 US, THEN 1 UA
XPD 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95f} perim={4*sqrt(cpd/0.95f)}
IPD pd 0 pwl(0 4u 20u 4u 20.01u 1u)

* STATIC PINS: CODE 01, NORMAL MODE
VHYS1 hys1s 0 0
RHYS1 hys1s hys1 100
VHYS0 hys0s 0 {vdd}
RHYS0 hys0s hys0 100
VTEST tests 0 0
RTEST tests test 100

* DEVICE UNDER TEST
xdut vdd 0 pd iref hys1 hys0 test out asdm
COUT out 0 50f

.ic v(xdut.vint)=0.9 v(xdut.x)=0.9

.control
set num_threads=1
save v(out) v(xdut.x)
let index = 0
foreach capacitance 0.5p 2p 5p
  let index = index + 1
  alterparam cpd=$capacitance
  reset
  tran 0.5n 45u
  wrdata overrange_{$&index}.txt v(out) v(xdut.x)
end
.endc
.end
