.subckt schmitt VDD VSS INP INN IH NB Q

* INPUT INVERTERS
* Each input device is written as the two fingers that are drawn, since the model
* bins by finger width and one wide device would not match the layout.
XM1A B INP VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.65 ad=0.1914 as=0.1914 pd=1.9 ps=1.9 $ about 14 uA a branch at tt, since the delay scales with it
XM1B B INP VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.65 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XM2A B INP VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.65 ad=0.2726 as=0.2726 pd=2.46 ps=2.46 $ ratio to XM1 sets VCM low enough for the PMOS at ss
XM2B B INP VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.65 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
XM3A TG INN VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.65 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XM3B TG INN VN VSS sky130_fd_pr__nfet_01v8_lvt w=0.66 l=0.65 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
XM4A TG INN VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.65 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
XM4B TG INN VP VDD sky130_fd_pr__pfet_01v8_lvt w=0.94 l=0.65 ad=0.2726 as=0.2726 pd=2.46 ps=2.46

* SELF-BIASED TAILS
* At the lower trip IH enters TG, and the INN inverter can sink it only through its
* tails. Both tails therefore let VP and VN fall together by about the threshold
* shift, so the lower trip mirrors the upper one. XM8 runs near saturation on a
* plain-threshold device, so a small rise of TG moves VN, and XM7 takes the ladder's
* top, SH, so the same rise lowers VP by about as much. XM7B on INN holds VP where
* TG rises far at the high codes.
XM7 VP SH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate behind the ladder, so its load stays off TG
XM7B VP INN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the trip ratio's slope over the codes
XM8 VN TG VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ TG sits below VCM, so the units keep 0.2 V at ss

* HYSTERESIS PAIR
* Wells on VDD, so the off device's body effect keeps it off at ff.
XM5 B TG IH VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for a low overdrive, so the 0.46 V of B - TG at rest (tt) steers IH fully
XM6 TG B IH VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LOCAL PMOS REFERENCE
XN10 PR NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA from the bias block's NB
XP10 PR PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LIMITER LADDER
* 1.5 uA flows from SH through both strings into SL, so the ladder floats on TG
* at TG +/- 0.27 V and puts no net current into it. The replica diodes carry
* 0.5 uA each and set the limiters' gates a gate-source drop from the ladder.
XP11 SH PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
XRH1 SH RH1 VSS sky130_fd_pr__res_high_po_0p35 l=42 $ long, so the limiters carry less of IH at the trips
XRH2 RH1 RH2 VSS sky130_fd_pr__res_high_po_0p35 l=42
XRH3 RH2 RH3 VSS sky130_fd_pr__res_high_po_0p35 l=42
XRH4 RH3 TG VSS sky130_fd_pr__res_high_po_0p35 l=42
XRL1 TG RL1 VSS sky130_fd_pr__res_high_po_0p35 l=42
XRL2 RL1 RL2 VSS sky130_fd_pr__res_high_po_0p35 l=42
XRL3 RL2 RL3 VSS sky130_fd_pr__res_high_po_0p35 l=42
XRL4 RL3 SL VSS sky130_fd_pr__res_high_po_0p35 l=42
XN11 SL NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XMRH SH GH GH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN12 GH NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP12 GL PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRL GL GL SL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LIMITERS ON B
XMCH VSS GH B VDD sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ replica of XMRH: takes IH once B is above SH
XMCL CL GL B VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ replica of XMRL: feeds B once B is below SL

* LOWER LIMITER SUPPLY
* With INP far above its threshold, TG rises, the ladder lifts GL, and XMCL would
* feed B without bound (131 uA at tt with INP on VDD). Its drain therefore takes
* 16 uA at most, about the limiter's own current just past the upper trip.
XP14A CL PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 uA at tt, 14 at ss, 18 at ff
XP14B CL PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RESTORING STAGE
* A PMOS pair on B and TG, so DO's high level stays a gate-source drop below
* VDD and the plain-threshold inverter after it is off there at ff.
XP13 ST PR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 uA tail: at 3 uA the drawn trigger took 5.3 ns at ss
XD1 DA B ST VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, it loads B
XD2 DO TG ST VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD4 DO DA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT
XM9 Q DO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 Q DO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
