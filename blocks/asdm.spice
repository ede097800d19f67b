.include bias.spice
.include ota.spice
.include cint.spice
.include fbsource.spice
.include steer.spice
.include inswap.spice
.include hysdac.spice
.include schmitt.spice
.include outbuf.spice

.subckt asdm VDD VSS PD IREF HYS1 HYS0 TEST OUT
xbias VDD VSS IREF VCM PARK NB NBC PB PBC NH VCL bias
xota VDD VSS VCM X VINT NB ota
xcint X VINT cint
xfb VDD VSS PB PBC NBC IFB IREP fbsource
xsteer VDD VSS Q IFB X PARK steer
xswap VDD VSS TEST PD IREP X PARK VCL inswap
xhys VDD VSS NH VCM HYS1 HYS0 IH hysdac
xq VDD VSS VINT VCM IH NB Q schmitt
xout VDD VSS Q OUT outbuf
.ends
