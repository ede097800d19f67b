* zero: carrier from the photodiode's own leakage, no photocurrent
.include ../blocks/asdm.spice
.param vdd=1.8 cpd=2p

.include normal_mode.spice

* LEAKAGE REFERENCE
* A second photodiode apart from the modulator, reverse biased near VCM. Its current
* is the junction leakage alone, which hardly depends on the bias there.
XREF 0 ref sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95f} perim={4*sqrt(cpd/0.95f)}
VREF ref 0 {vdd/2}

* START ABOVE THE UPPER THRESHOLD
* OUT rises at once and falls at the lower threshold within about 1 us, so the
* first slow ramp starts from a real switching instant.
.ic v(xdut.vint)={0.8*vdd} v(xdut.x)=0.9

* STEP CONTROL
* trtol=1, as in the main bench: with the default of 7 the error control steps
* across the quantizer's trip, and successive periods differed by 2.4%.
.option trtol=1

.control
set num_threads=1
save v(out) i(vref)

* RECORD AND STEP
* About 1 nA of leakage at ff_1v90_85C gives a period near 420 us (4.2 pF, 0.1 V).
* The first period starts at the fall 1.3 us into the run, while the bias is still
* settling, and read 2.4% long, so 1.4 ms holds three whole periods and the post
* script takes the first two that agree. OUT's high pulse lasts about 0.2 us, and a
* 5 ns maximum step times its end to about 1 mV of VINT, so whole periods agree
* within 0.5%. The step is held there through the idle ramp, where 10 ns let the
* periods spread by 3%.
tran 1n 1.4m 0 5n
wrdata zero.txt v(out) i(vref)
.endc
.end
