.subckt hysdac VDD VSS NH VCM HYS1 HYS0 IH

* STRING CURRENT
XM1 PS NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA from the bias block's NH
XM2 PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 GHI PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 GLO NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRING ABOUT VCM
* The same 1 uA enters at GHI and leaves at GLO, so the string sits on VCM at
* VCM +/- dV/2 and puts no net current into it.
XR1 GHI RA VSS sky130_fd_pr__res_high_po_0p35 l=29 $ dV sets the hysteresis
XR2 RA VCM VSS sky130_fd_pr__res_high_po_0p35 l=29
XR3 VCM RB VSS sky130_fd_pr__res_high_po_0p35 l=29
XR4 RB GLO VSS sky130_fd_pr__res_high_po_0p35 l=29

* REPLICA PAIR
* The Schmitt trigger's inverter pair at L = 3.9 um and its widths, self-biased
* the same way, with its inputs dV apart. The unit current is the small difference
* of this pair's two branch currents, so each device is drawn large for matching.
XM11 BR GHI VNR VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3.9 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM12 BR GHI VPR VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=3.9 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM13 TGR GLO VNR VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=3.9 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM14 TGR GLO VPR VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=3.9 ad=0.522 as=0.522 pd=4.18 ps=4.18
XM15 VPR TGR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.1 l=1.05 ad=1.479 as=1.479 pd=10.78 ps=10.78
XM16 VNR TGR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* UNIT MIRROR
* Every unit and every diode finger is one 2.5/2 device, since the model bins by
* finger width. The diode has two fingers, so a unit carries half of the
* replica's imbalance.
XM17A BR BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM17B BR BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* BASE UNITS
* Their count is N0 of the weights bench. Seven is the fewest that keeps the
* trigger's two trips within 20% of each other at code 11 at ss_1v70_m20C.
XM18A IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ long, so a unit keeps saturation at the top code
XM18B IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM18C IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM18D IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM18E IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM18F IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM18G IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* SWITCHED UNITS
* Their gates stay on BR, and only their drains are steered, so a code step never moves BR.
XM19A D0 BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM20A D1 BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM21A D1 BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* CODE INVERTERS
XM22 HYS0B HYS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 HYS0B HYS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM26 HYS1B HYS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 HYS1B HYS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DRAIN STEERING
* A set bit sends its units to IH and a clear one dumps them into VSS, so each
* pair shares its gate with the code inverter's output. The IH-side PMOS sits in
* the unit's headroom and drops about 5 mV at the unit current at ss.
XM24 IH HYS0B D0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 VSS HYS0B D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 IH HYS1B D1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries two units
XM29 VSS HYS1B D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
