* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p

* PHOTODIODE JUNCTION
XPD 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95f} perim={4*sqrt(cpd/0.95f)}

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
