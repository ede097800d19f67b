.param cpd=2p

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
* 1 Mohm, and RDC is then raised to 1 Gohm, as in the noise bench.
XOTA vdd 0 vcm x vint nb ota
XCINT x vint cint
RDC x vint 1meg noisy=0
XFB vdd 0 pb pbc nbc ifb irep fbsource
XSTEER vdd 0 q ifb x park steer
XSWAP vdd 0 test pd irep x park vcl inswap

.control
set num_threads=1
* no save list: it would drop the noise vectors

* BALANCE
op
let iph_trim = 2u - (v(vint) - v(x))/1meg
set iph_trim = "$&iph_trim"
alter iph dc = $iph_trim
alter rdc resistance = 1g
op
set ok = 1
let dx = abs(v(x) - v(vcm))
let dint = abs(v(vint) - v(vcm))
if dx > 10m or dint > 10m
  set ok = 0
end
echo "info: IPH trimmed to $iph_trim A to match IFB"

* SPECTRUM
* The solver is left at its default: KLU breaks .noise.
noise v(vint) iph dec 20 1 10k 1
set total_plot = $curplot
setplot previous
echo "info: totals in $total_plot, spectrum in $curplot"
let points = length(inoise_spectrum)
if points < 81
  set ok = 0
end
if $ok = 1
  wrdata model_noise_spectrum.txt inoise_spectrum
end
let in_total = {$total_plot}.inoise_total
echo "info: ngspice's own total $&in_total A rms"
.endc
.end
