.subckt fbsource VDD VSS PB PBC NBC IFB IREP

* FEEDBACK UNITS
* Five 15/20 devices in series a unit give 1500 um2 at 0.35 V of overdrive. With
* four 12/20 devices the replica ratio read 0.12 to 0.15% at one sigma over three
* draws of 30 samples, which left its 0.5% at 3 sigma to the luck of the draw.
XPA1 A1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 5 x 15/20 in series, 1500 um2 for matching
XPA2 A2 PB A1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPA3 A3 PB A2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPA4 A4 PB A3 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPA5 SA PB A4 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPA6 IFB PBC SA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XPB1 B1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB2 B2 PB B1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB3 B3 PB B2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB4 B4 PB B3 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB5 SB PB B4 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB6 IFB PBC SB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REPLICA UNIT
XPC1 C1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPC2 C2 PB C1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPC3 C3 PB C2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPC4 C4 PB C3 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPC5 SC PB C4 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPC6 NIN PBC SC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REPLICA MIRROR
* Low-voltage cascode, so IREP holds down to about 0.5 V while X sits at 0.83 V at ss.
XNC1 NIN NBC NA VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XNM1 NA NIN M1 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 x 16/20 in series, 2560 um2 for matching
XNM2 M1 NIN M2 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM3 M2 NIN M3 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM4 M3 NIN M4 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM5 M4 NIN M5 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM6 M5 NIN M6 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM7 M6 NIN M7 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM8 M7 NIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNC2 IREP NBC NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNR1 NR NIN R1 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNR2 R1 NIN R2 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNR3 R2 NIN R3 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNR4 R3 NIN R4 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNR5 R4 NIN R5 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNR6 R5 NIN R6 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNR7 R6 NIN R7 VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNR8 R7 NIN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WIRE LOAD
CW1 IFB VSS 10f $ estimated, removed once drawn
CW2 IREP VSS 10f
.ends
