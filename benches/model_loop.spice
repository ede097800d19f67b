.param cpd=2p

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
* RDC is bench only and sets the operating point, as in the loop bench.
XOTA vdd 0 vcm xn vint nb ota
XCINT x vint cint
RDC x vint 1meg
XFB vdd 0 pb pbc nbc ifb irep fbsource
XSTEER vdd 0 q ifb x park steer
XSWAP vdd 0 test pd irep x park vcl inswap

* TIAN PROBE
VPROBE xn x DC 0 AC 1
IPROBE 0 x DC 0 AC 0

.control
set num_threads=1
save v(vcm) v(x) v(xn) v(vint) i(vprobe)

* PHOTODIODE SIZING
op
set sizing = $curplot
let cpd_target = @cpdset[capacitance]
let cpd_first = @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[cd]
let area_new = @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[area]*cpd_target/cpd_first
let perim_new = 4*sqrt(area_new)
alter @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[area] = $&area_new
alter @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[pj] = $&perim_new

* OPERATING POINT CHECK
op
set ok = 1
let cpd_err = abs(@d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[cd]/{$sizing}.cpd_target - 1)
let dx = abs(v(x) - v(vcm))
let dint = abs(v(vint) - v(vcm))
if cpd_err > 0.01 or dx > 10m or dint > 10m
  set ok = 0
end
let cpd_pf = @d.xpd.dsky130_fd_pr__diode_pw2nd_05v5[cd]*1e12
echo "info: photodiode $&cpd_pf pF, VCM $&v(vcm) V, X $&v(x) V, VINT $&v(vint) V"

* VOLTAGE INJECTION, THEN CURRENT INJECTION
ac dec 20 1 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g

let tv = -{$voltage_run}.v(x)/{$voltage_run}.v(xn)
let ir = -i(vprobe)
let ti = (1 - ir)/ir
let loop_t = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_t)
let unity_hz = 0
meas ac unity_hz when loop_db=0 fall=1
if unity_hz <= 0
  set ok = 0
end

echo "name value" > model_loop.txt
if $ok = 1
  let gain = abs(loop_t[0])
  echo "ota_gain $&gain" >> model_loop.txt
  echo "ota_ugf_hz $&unity_hz" >> model_loop.txt
end
.endc
.end
