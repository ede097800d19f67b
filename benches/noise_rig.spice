* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p
XBIAS vdd 0 iref vcm park nb nbc pb pbc nh vcl bias

* DIGITAL INPUTS
VQ q_drv 0 {vdd}
RQ q_drv q 100
VTEST test_drv 0 0
RTEST test_drv test 100

* PHOTODIODE
XPD 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95e-15} perim={4*sqrt(cpd/0.95e-15)} $ about {cpd} at VCM
IPH pd 0 DC 2u AC 1

* INTEGRATOR
* RDC is bench only and noiseless. IPH is first trimmed to the actual IFB with RDC at
* 1 Mohm, and RDC is then raised to 1 Gohm. Untrimmed, a 1% mismatch of IFB would rail
* VINT through 1 Gohm.
XOTA vdd 0 vcm x vint nb ota
XCINT x vint cint
RDC x vint 1meg noisy=0
XFB vdd 0 pb pbc nbc ifb irep fbsource
XSTEER vdd 0 q ifb x park steer
XSWAP vdd 0 test pd irep x park vcl inswap
