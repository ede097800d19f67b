.subckt hysdac VDD VSS NH VCM HYS1 HYS0 IH

* STRING CURRENT
XM1 PS NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA from the bias block's NH
XM2 PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 GHI PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 GLO NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRING ABOUT VCM
* The same 1 uA enters at GHI and leaves at GLO, so the string sits on VCM at
* VCM +/- dV/2 and puts no net current into it.
XR1 GHI RA VSS sky130_fd_pr__res_high_po_0p35 l=35
XR2 RA VCM VSS sky130_fd_pr__res_high_po_0p35 l=35
XR3 VCM RB VSS sky130_fd_pr__res_high_po_0p35 l=35
XR4 RB GLO VSS sky130_fd_pr__res_high_po_0p35 l=35

* REPLICA PAIR
* The Schmitt trigger's inverter pair at L = 1.3 um and a third of its widths,
* self-biased the same way, with its inputs dV apart.
XM11 BR GHI VNR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 BR GHI VPR VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM13 TGR GLO VNR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 TGR GLO VPR VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM15 VPR TGR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
XM16 VNR TGR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18

* UNIT MIRROR
* Each unit is two fingers of XM17's width, as drawn: the model's width bins give
* one w=5 device about 12% less current than two of w=2.5.
XM17 BR BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half a unit, so the replica's imbalance is doubled in every unit
XM18A IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ long, so a unit keeps saturation with IH at its highest
XM18B IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM19A IH G0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM19B IH G0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM20A IH G1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM20B IH G1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM21A IH G1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM21B IH G1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* CODE SWITCHES
* Transmission gates pass BR at every corner: at ss BR sits near 0.36 V, where a
* PMOS alone leaves its gate about 0.1 V high. A unit is turned off at its gate,
* so no switch sits in the output's headroom.
XM22 HYS0B HYS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 HYS0B HYS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM24 G0 HYS0B BR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25 G0 HYS0 BR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM26 G0 HYS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 HYS1B HYS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 HYS1B HYS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM29 G1 HYS1B BR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM30 G1 HYS1 BR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM31 G1 HYS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
