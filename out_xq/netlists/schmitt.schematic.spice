* schmitt
.subckt schmitt VDD VSS INP INN IH NB Q
XM1A B INP VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.65 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XM1B B INP VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.65 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XM2A B INP VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.65 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
XM2B B INP VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.65 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
XM3A TG INN VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.65 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XM3B TG INN VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.65 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XM4A TG INN VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.65 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
XM4B TG INN VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.65 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
XM7 VP TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.3 l=0.35 ad=1.537 as=1.537 pd=11.18 ps=11.18
XM8 VN TG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM5 B TG IH VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM6 TG B IH VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN10 PR NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP10 PR PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP11 SH PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRH1 SH RH1 VSS sky130_fd_pr__res_high_po_0p35 l=34
XRH2 RH1 RH2 VSS sky130_fd_pr__res_high_po_0p35 l=34
XRH3 RH2 RH3 VSS sky130_fd_pr__res_high_po_0p35 l=34
XRH4 RH3 TG VSS sky130_fd_pr__res_high_po_0p35 l=34
XRL1 TG RL1 VSS sky130_fd_pr__res_high_po_0p35 l=34
XRL2 RL1 RL2 VSS sky130_fd_pr__res_high_po_0p35 l=34
XRL3 RL2 RL3 VSS sky130_fd_pr__res_high_po_0p35 l=34
XRL4 RL3 SL VSS sky130_fd_pr__res_high_po_0p35 l=34
XN11 SL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRH SH GH GH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN12 GH NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP12 GL PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRL GL GL SL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCH VSS GH B VDD sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMCL VDD GL B VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XP13 ST PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XD1 DA B ST VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2 DO TG ST VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD4 DO DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 Q DO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 Q DO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends schmitt
