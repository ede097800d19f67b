.subckt schmitt VDD VSS INP INN IH Q

* INPUT INVERTERS
XM1 B INP VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long L keeps the square law at ff
XM2 B INP VP VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2.4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ratio to XM1 sets VCM low enough for 0.3 V PMOS overdrive at ss
XM3 TG INN VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 TG INN VP VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2.4 ad=0.348 as=0.348 pd=2.98 ps=2.98

* SELF-BIASED TAILS
XM7 VP TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so it stays in triode
XM8 VN TG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, so VN has room to fall when IH lands on TG

* HYSTERESIS PAIR
XM5 B TG IH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 TG B IH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
XM9 Q B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 Q B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD
CW1 B VSS 2f $ estimated, removed once drawn
CW2 TG VSS 2f $ estimated, removed once drawn
CW3 Q VSS 3f $ estimated, removed once drawn
.ends
