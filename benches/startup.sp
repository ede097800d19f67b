* startup: time to a steady carrier from a supply ramp and from a forced dead state
.include ../blocks/asdm.spice
.param vdd=1.8 cpd=2p tramp=10u tgic=0

* SUPPLY AND REFERENCE
VDD vdd 0 pwl(0 0 {tramp} {vdd})
IREF vdd iref 2u
CREF iref 0 1p

* PHOTODIODE
* The light comes on 2 us after the supply is up. With it on from zero, the
* photocurrent forward-biases the kit's junction model before inswap conducts,
* and ngspice stops with a time step too small at PD.
XPD 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95f} perim={4*sqrt(cpd/0.95f)}
IPD pd 0 pwl(0 0 {tramp+2u} 0 {tramp+2.1u} 1u)

* STATIC PINS: CODE 01, NORMAL MODE
* HYS0 follows the supply through its pin resistor, as a tie-high would.
RHYS1 hys1 0 100
RHYS0 vdd hys0 100
RTEST test 0 100

* DEVICE UNDER TEST
xdut vdd 0 pd iref hys1 hys0 test out asdm
COUT out 0 50f

* FORCED DEAD STATE
* Holds the nets that gate the Schmitt trigger's tails at either rail when the run
* starts: TG for the NMOS tail and SH, the ladder's top, for the PMOS tail.
.ic v(xdut.xq.tg)={tgic*vdd} v(xdut.xq.sh)={tgic*vdd}

* STEP CONTROL
* trtol=1 and at most 4 ns, as in the main bench. The forced start holds TG and SH
* a supply above the wells of the devices on them while VDD is still at 0 V, and at
* reltol=1e-4 ngspice stopped at ff 5 ps into that run with a time step too small.
* reltol=1e-3 runs it, and a start-up time read to 10% of the period needs no more.
.option trtol=1 reltol=1e-3

.control
set num_threads=1
save v(out) v(xdut.xq.tg) v(xdut.xq.sh) v(vdd) v(xdut.vint)
tran 0.5n 30u 0 4n uic
wrdata startup_ramp.txt v(out)

* supply, VINT and OUT for the datasheet
wrdata startup_wave.txt v(vdd) v(xdut.vint) v(out)
alterparam tramp=1n
alterparam tgic=0
reset
tran 0.5n 30u 0 4n uic
wrdata startup_low.txt v(out)
meas tran tg_low_1ns_v find v(xdut.xq.tg) at=1n
meas tran sh_low_1ns_v find v(xdut.xq.sh) at=1n
alterparam tgic=1
reset
tran 0.5n 30u 0 4n uic
wrdata startup_high.txt v(out)
meas tran tg_high_1ns_v find v(xdut.xq.tg) at=1n
meas tran sh_high_1ns_v find v(xdut.xq.sh) at=1n
.endc
.end
