* run at ff, 1.7 V, 85 C, res low, cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1 reltol=1e-4
.temp 85
.param vdd=1.7
.include cells.spice
.param vdd=1.8 vmid=0.85 vup=0.9 vdn=0.8 sweep=1
VDD vdd 0 {vdd}
IREF vdd iref 2u
CREF iref 0 1p
xbias vdd 0 iref vcm park nb nbc pb pbc nh vcl bias
VHYS1 hys1s 0 0
RHYS1 hys1s hys1 100
VHYS0 hys0s 0 {vdd}
RHYS0 hys0s hys0 100
xhys vdd 0 nh vcm hys1 hys0 ih hysdac
xq vdd 0 inp vcm ih nb q schmitt
xsteer vdd 0 q ifb park park steer
IIFB vdd ifb 2u
xout vdd 0 q out outbuf
COUT out 0 50f
VTRI vtri 0 pwl(0 {vmid-0.3} 20u {vmid+0.3} 40u {vmid-0.3})
VSTEP vstep 0 pwl(0 {vdn-0.2} 1u {vdn-0.2} 2u {vup-0.1} 5u {vup-0.1} 5.001u {vup+0.01} 8u {vup+0.01}  9u {vup+0.2} 10u {vdn+0.1} 13u {vdn+0.1} 13.001u {vdn-0.01} 16u {vdn-0.01})
RTRI vtri inp {1k + (1 - sweep)*1e12}
RSTEP vstep inp {1k + sweep*1e12}
.control
set num_threads=1
save v(inp) v(q) v(vcm) v(vdd)
op
let vcm0 = v(vcm)
let half = v(vdd)/2
set vcm0 = "$&vcm0"
set half = "$&half"
alterparam vmid = $vcm0
reset
tran 5n 40u 0 5n
let vup = 0
let vdn = 0
meas tran vup find v(inp) when v(q)=$half rise=1
meas tran vdn find v(inp) when v(q)=$half fall=1
set ok = 1
if vup = 0 or vdn = 0 or vdn >= vup
set ok = 0
end
set vupv = "$&vup"
set vdnv = "$&vdn"
let vinr = vup - 0.045
let vinf = vdn + 0.045
set vinr = "$&vinr"
set vinf = "$&vinf"
alterparam vup = $vupv
alterparam vdn = $vdnv
alterparam sweep = 0
reset
tran 0.2n 16u 0 0.2n
let tin_r = 0
let tq_r = 0
let tin_f = 0
let tq_f = 0
meas tran tin_r when v(inp)=$vinr rise=1 td=4.9u
meas tran tq_r when v(q)=$half rise=1 td=4.9u
meas tran tin_f when v(inp)=$vinf fall=1 td=12.9u
meas tran tq_f when v(q)=$half fall=1 td=12.9u
if tin_r = 0 or tq_r = 0 or tin_f = 0 or tq_f = 0
set ok = 0
end
let rise_ns = (tq_r - tin_r)*1e9
let fall_ns = (tq_f - tin_f)*1e9
let delay_ns = max(rise_ns, fall_ns)
if rise_ns <= 0 or fall_ns <= 0
set ok = 0
end
if $ok = 1
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
end
.endc
.param vdd=1.7
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
