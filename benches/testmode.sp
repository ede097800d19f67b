* testmode: half-scale replica duty cycle, and the controller's code and pass after its first gate
.include ../blocks/asdm.spice
.include ctrl.spice
.param vdd=1.8 cpd=2p saturated=0

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p

* PHOTODIODE
XPD 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95f} perim={4*sqrt(cpd/0.95f)}
* A saturated start has 2 uA in, VINT near its upper rail and X on the clamp.
IPD pd 0 {1u + saturated*1u}

* STATIC PINS: CODE 01
VHYS1 hys1s 0 0
RHYS1 hys1s hys1 100
VHYS0 hys0s 0 {vdd}
RHYS0 hys0s hys0 100

* TEST LOW FOR 1 US, THEN HIGH
VTEST tests 0 pwl(0 0 1u 0 1.001u {vdd})
RTEST tests test 100

* CLOCK, 16 MHZ
VCLK clks 0 pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
RCLK clks clk 100

* LIMIT PINS: LIM_LO = 8, LIM_HI = 32
VLIM lims 0 {vdd}
RLO3 lims lo3 100
RHI5 lims hi5 100
RLO0 lo0 0 100
RLO1 lo1 0 100
RLO2 lo2 0 100
RLO4 lo4 0 100
RLO5 lo5 0 100
RHI0 hi0 0 100
RHI1 hi1 0 100
RHI2 hi2 0 100
RHI3 hi3 0 100
RHI4 hi4 0 100

* DEVICE UNDER TEST AND CONTROLLER
xdut vdd 0 pd iref hys1 hys0 test out asdm
COUT out 0 50f
xctrl vdd 0 clk test out lo0 lo1 lo2 lo3 lo4 lo5 hi0 hi1 hi2 hi3 hi4 hi5
+ code0 code1 code2 code3 code4 code5 pass ctrl

* START NEAR THE OPERATING POINT, OR SATURATED
.ic v(xdut.vint)={0.9 + saturated*0.75} v(xdut.x)={0.9 - saturated*0.4}

* STEP CONTROL
* trtol=1 and at most 4 ns, as in the main bench.
.option trtol=1

.control
set num_threads=1
save v(out) v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(pass)
* The clock's edges set most of the steps, so the run ends soon after the code is valid.
tran 0.5n 29.5u 0 4n
wrdata testmode.txt v(out)

* CODE AND PASS
* Valid from 451 clocks after TEST rises (29.2 us) until the next gate ends at 45 us.
meas tran supply find v(vdd) at=29.4u
meas tran bit0 find v(code0) at=29.4u
meas tran bit1 find v(code1) at=29.4u
meas tran bit2 find v(code2) at=29.4u
meas tran bit3 find v(code3) at=29.4u
meas tran bit4 find v(code4) at=29.4u
meas tran bit5 find v(code5) at=29.4u
meas tran flag find v(pass) at=29.4u
let half = supply/2
let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half) + 32*(bit5 gt half)
let pass = flag gt half
echo "code = $&code"
echo "pass = $&pass"
.endc
.end
