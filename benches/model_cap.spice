.param vmid=0.85 cpd=2p

* SUPPLY AND REFERENCE
* The bias block only gives the level of VCM here.
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p
xbias vdd 0 iref vcm park nb nbc pb pbc nh vcl bias

* INTEGRATING CAPACITOR
VTOP top 0 {vmid}
VBOT bot 0 DC {vmid} AC 1
xcint top bot cint

* PHOTODIODE JUNCTION
VPD pd 0 DC {vmid} AC 1
XPD 0 pd sky130_fd_pr__diode_pw2nd_05v5 area={cpd/0.95f} perim={4*sqrt(cpd/0.95f)}

.control
set num_threads=1
save v(vcm) i(vtop) i(vpd)
op
let vcm0 = v(vcm)
set vcm0 = "$&vcm0"
alterparam vmid = $vcm0
reset

* Capacitance from the imaginary part of each plate's current, so the diode's
* leakage conductance at ff does not count.
ac lin 1 100k 100k
let c_int = 0
let c_pd = 0
let c_int = imag(i(vtop))/(2*pi*100k)
let c_pd = -imag(i(vpd))/(2*pi*100k)
echo "name value" > model_cap.txt
if c_int > 0 and c_pd > 0
  echo "c_int_f $&c_int" >> model_cap.txt
  echo "c_pd_f $&c_pd" >> model_cap.txt
  echo "vcm_v $vcm0" >> model_cap.txt
end
.endc
.end
