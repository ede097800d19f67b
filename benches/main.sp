* main: mid-scale duty cycle, carrier, edge skew and supply power
.include ../blocks/asdm.spice
.param vdd=1.8 cpd=2p iin=1u

.include normal_mode.spice

* PHOTOCURRENT
IPD pd 0 {iin}

* START NEAR THE OPERATING POINT
.ic v(xdut.vint)=0.9 v(xdut.x)=0.9

* STEP CONTROL
* With ngspice's default trtol of 7 the error control steps across the quantizer's
* trip, and with a 4 ns bound the periods scattered by up to 1% at ss. trtol=1 keeps
* them within 0.01% of a 0.5 ns run at about the same cost.
.option trtol=1

.control
set num_threads=1
save v(out) v(xdut.vint) i(vdd)
tran 0.5n 20u 0 4n
wrdata main.txt v(out) v(xdut.vint) i(vdd)
let iin_level = @ipd[dc]
wrdata main_iin.txt iin_level
.endc
.end
