* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p
XBIAS vdd 0 iref vcm park nb nbc pb pbc nh vcl bias

* DIGITAL INPUTS
VQ q_drv 0 0
RQ q_drv q 100
VTEST test_drv 0 0
RTEST test_drv test 100

* PHOTODIODE
* The junction is resized in .control to {cpd} at the operating point. CPDSET only
* carries the target value there and sits on the ideal supply.
XPD 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95e-15} perim={4*sqrt(cpd/0.95e-15)}
IPH pd 0 0
CPDSET vdd 0 {cpd}

* INTEGRATOR
* RDC is bench only and sets the operating point. It is 1 Mohm rather than 1 Gohm because
* the 5 pF junction leaks about 2.7 nA at ff_1v90_85C, which would move VINT by volts.
* Its pole near 38 kHz changes the phase margin by less than 0.1 deg.
XOTA vdd 0 vcm xn vint nb ota
XCINT x vint cint
RDC x vint 1meg
XFB vdd 0 pb pbc nbc ifb irep fbsource
XSTEER vdd 0 q ifb x park steer
XSWAP vdd 0 test pd irep x park vcl inswap

* TIAN PROBE
VPROBE xn x DC 0 AC 1
IPROBE 0 x DC 0 AC 0
