.subckt cint TOP BOT

* MIM UNITS
* Four separate instances, because the kit's MIM model ignores mult.
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8 $ 1.05 pF each at 2 fF/um2, 4.21 pF in all
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=22.8 l=22.8
.ends
