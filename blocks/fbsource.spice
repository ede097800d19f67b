.subckt fbsource VDD VSS PB PBC NBC IFB IREP

* FEEDBACK UNITS
* Four 12/20 devices in series a unit give 960 um2 at 0.35 V of overdrive, for a
* unit-to-unit error near 0.1% at one sigma.
XPA1 A1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 4 x 12/20 in series, 960 um2 for matching
XPA2 A2 PB A1 VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPA3 A3 PB A2 VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPA4 SA PB A3 VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPA5 IFB PBC SA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XPB1 B1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPB2 B2 PB B1 VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPB3 B3 PB B2 VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPB4 SB PB B3 VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPB5 IFB PBC SB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REPLICA UNIT
XPC1 C1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPC2 C2 PB C1 VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPC3 C3 PB C2 VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPC4 SC PB C3 VDD sky130_fd_pr__pfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XPC5 NIN PBC SC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REPLICA MIRROR
* Low-voltage cascode, so IREP holds down to about 0.5 V while X sits at 0.83 V at ss.
XNC1 NIN NBC NA VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XNM1 NA NIN M1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 x 12/20 in series, 1440 um2 for matching
XNM2 M1 NIN M2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNM3 M2 NIN M3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNM4 M3 NIN M4 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNM5 M4 NIN M5 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNM6 M5 NIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNC2 IREP NBC NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1 NR NIN R1 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNR2 R1 NIN R2 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNR3 R2 NIN R3 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNR4 R3 NIN R4 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNR5 R4 NIN R5 VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XNR6 R5 NIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* WIRE LOAD
CW1 IFB VSS 10f $ estimated, removed once drawn
CW2 IREP VSS 10f
.ends
