.param hys1=0 hys0=1 vmid=0.85

* SUPPLIES AND REFERENCE
* Each block has its own supply source, so its current can be read apart.
VDD vdd 0 {vdd}
VDDH vddh 0 {vdd}
VDDQ vddq 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p
xbias vdd 0 iref vcm park nb nbc pb pbc nh vcl bias

* CODE PINS
VHYS1 hys1s 0 {hys1*vdd}
RHYS1 hys1s hys1 100
VHYS0 hys0s 0 {hys0*vdd}
RHYS0 hys0s hys0 100

* DEVICE UNDER TEST
xhys vddh 0 nh vcm hys1 hys0 ih hysdac
xq vddq 0 inp vcm ih nb q schmitt

* LOAD ON Q
* IFB's 2 uA is parked on the bias block's PARK buffer, as in the loop with Q low.
xsteer vdd 0 q ifb park park steer
IIFB vdd ifb 2u
xout vdd 0 q out outbuf
COUT out 0 50f
