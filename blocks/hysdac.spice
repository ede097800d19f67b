.subckt hysdac VDD VSS NH VCM HYS1 HYS0 IH

* LEVEL SHIFT BIAS
XM1 PS NH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3 ST PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 ST PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5 ST PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LEVEL SHIFT
* The three followers carry 2 uA each with their wells on their sources, so
* their source-gate voltages cancel and the gates sit at VCM +/- dV/2.
XM6 GHI GHI ST ST sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7 VSS VCM SM SM sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 GLO GLO SB SB sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 GHI NH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 GLO NH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 ST SM VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ 4 uA, dV/2 above SM
XR2 SM SR VSS sky130_fd_pr__res_high_po w=0.35 l=12 $ 2 uA through two units, dV/2 below SM
XR3 SR SB VSS sky130_fd_pr__res_high_po w=0.35 l=12

* REPLICA PAIR
XM11 BR GHI VNR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the schmitt's input devices
XM12 BR GHI VPR VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.65 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM13 TGR GLO VNR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 TGR GLO VPR VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.65 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM15 VPR TGR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
XM16 VNR TGR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18

* UNIT MIRROR
XM17 BR BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ wide, so a unit keeps saturation with IH near B at its high level
XM18 IH BR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM19 IH G0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM20 IH G1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM21 IH G1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* CODE SWITCHES
* A unit is turned off at its gate, so no switch sits in the output's headroom.
XM22 HYS0B HYS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 HYS0B HYS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM24 G0 HYS0B BR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25 G0 HYS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM26 HYS1B HYS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 HYS1B HYS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM28 G1 HYS1B BR VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 G1 HYS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOAD
CW1 IH VSS 3f $ estimated, removed once drawn
.ends
