* testfall: the loop resettling on the photodiode after TEST falls
.include ../blocks/asdm.spice
.param vdd=1.8 cpd=2p iin=1.9u tfall=1

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p

* PHOTODIODE
* In test mode PD hangs on PARK, whose buffer supplies the photocurrent, so PD stays
* near VCM. 1.9 uA loads PARK the most and moves the most charge when PD returns to X.
XPD 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95f} perim={4*sqrt(cpd/0.95f)}
IPD pd 0 {iin}

* STATIC PINS: CODE 01
VHYS1 hys1s 0 0
RHYS1 hys1s hys1 100
VHYS0 hys0s 0 {vdd}
RHYS0 hys0s hys0 100

* TEST HIGH, THEN LOW AT TFALL
VTEST tests 0 pwl(0 {vdd} {tfall} {vdd} {tfall+1n} 0)
RTEST tests test 100

* DEVICE UNDER TEST
xdut vdd 0 pd iref hys1 hys0 test out asdm
COUT out 0 50f

* START NEAR THE OPERATING POINT
* Only VINT and X are held. The operating point is solved in test mode, so PD and PARK
* start in their test-mode state.
.ic v(xdut.vint)=0.9 v(xdut.x)=0.9

* STEP CONTROL
* trtol=1 and at most 4 ns, as in the main bench.
.option trtol=1

.control
set num_threads=1
save v(out) v(test) v(pd) v(xdut.x)

* TEST-MODE CARRIER
tran 0.5n 6u 0 4n
let half = @vdd[dc]/2
let test_edge_3 = 0
let test_edge_4 = 0
if @ipd[dc] > 1u
  meas tran test_edge_3 when v(out)=$&half fall=3
  meas tran test_edge_4 when v(out)=$&half fall=4
else
  meas tran test_edge_3 when v(out)=$&half rise=3
  meas tran test_edge_4 when v(out)=$&half rise=4
end

* FALL OF TEST
* TEST falls about 7 us in, 50 ns after the OUT edge that opens the interval that is
* short at the new level (the low one at 1.9 uA, 0.3 us). The first edge after the fall
* is then due at once, and the figure shows the loop's recovery. Placed in the long
* interval, the fall would leave the first edge up to 5.9 us away at tt, on a ramp of
* 0.1 uA that no loop can shorten.
let period = test_edge_4 - test_edge_3
let tfall_at = test_edge_4 + ceil((7u - test_edge_4)/period)*period + 50n
let tstop = tfall_at + 36u
alterparam tfall = $&tfall_at
reset
tran 0.5n $&tstop 0 4n
wrdata testfall.txt v(out) v(test) v(pd) v(xdut.x)
let iin_level = @ipd[dc]
wrdata testfall_iin.txt iin_level
.endc
.end
