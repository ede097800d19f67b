.subckt schmitt VDD VSS INP INN IH Q

* INPUT INVERTERS
XM1 B INP VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.65 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short L for about 10 uA a branch at tt, since the delay scales with it
XM2 B INP VP VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.65 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ratio to XM1 sets VCM low enough for the PMOS at ss
XM3 TG INN VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.65 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 TG INN VP VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.65 ad=0.348 as=0.348 pd=2.98 ps=2.98

* SELF-BIASED TAILS
* Both tails sit at the shortest L that gives their W/L, so the gate load on TG
* stays small.
XM7 VP TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ wide so it stays in triode
XM8 VN TG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 ad=0.464 as=0.464 pd=3.78 ps=3.78

* HYSTERESIS PAIR
XM5 B TG IH VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ narrower loses hysteresis at ff, wider loads B
XM6 TG B IH VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78

* OUTPUT
XM9 Q B VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ small, it loads B
XM10 Q B VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* WIRE LOAD
CW1 B VSS 2f $ estimated, removed once drawn
CW2 TG VSS 2f $ estimated, removed once drawn
CW3 Q VSS 3f $ estimated, removed once drawn
.ends
