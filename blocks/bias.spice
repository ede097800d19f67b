.subckt bias VDD VSS IREF VCM PARK NB NBC PB PBC NH VCL

* IREF MIRROR
* 20/20 devices keep the flicker noise of the chain into IFB low. No cascode fits
* under the PB diode at ss (PB sits near 0.2 V), so XC1 holds the reference's drain
* at a replica of PB instead, and XN1 and XN2 see the same Vds at every corner.
XN1 ND1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference, 2 uA
XC1 IREF GC ND1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide, so the pin stays well above ND1
XN2 PB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ feeds the PB diode
XN3 PBS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ feeds the auxiliary PMOS diode
XN8 PBR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.5 uA into the PB replica

* PB REPLICA
XPR PBR PBR VDD VDD sky130_fd_pr__pfet_01v8 w=1.8 l=20 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ sized so that PBR sits on PB
XD1 GC GC PBR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ XC1 at a quarter of its current

* PB DIODE
* Two feedback units side by side, each with its cascode, so every unit stack in
* bias and fbsource runs at the same 1 uA and the same Vds.
XPA1 A1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPA2 A2 PB A1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPA3 A3 PB A2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPA4 A4 PB A3 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPA5 SA PB A4 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPA6 PB PBC SA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1 B1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB2 B2 PB B1 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB3 B3 PB B2 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB4 B4 PB B3 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB5 SB PB B4 VDD sky130_fd_pr__pfet_01v8 w=15 l=20 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPB6 PB PBC SB VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PB START-UP
* A supply step couples PB up to VDD through the 60 pF of unit gates, and XN2's 2 uA
* alone would take 30 us to bring it back. XS1 senses the units' current: while it
* is below XS2's 0.25 uA, KB is high and XS5 pulls PB down quickly. At the operating
* point XS1 carries about 1 uA, so KS stays high and XS5 is off.
XS1 KS PB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a unit's W/L
XS2 KS NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.25 uA
XS3 KB KS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4 KB KS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS5 PB KB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 60 uA while on, for 60 pF of unit gates

* AUXILIARY PMOS MIRROR
XP1 PBS PBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA diode
XP2 NB PBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 NH PBS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 NBC PBS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
XP6 GC PBS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA

* NB AND NH DIODES
XN4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference for the OTA's W=2 L=2 sources
XN5 NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own leg, so hysdac does not disturb NB

* CASCODE BIASES
* NBC runs about 0.6 V of overdrive above the cascodes' own, which leaves the
* replica mirror's 6 x 12/20 stacks about 0.45 V of Vds.
XN6 NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=18 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PBC leaves the feedback units about 0.45 V of Vds below their cascodes.
XP5 PBC PBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN7 PBC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA

* VCM REPLICA
* One of the Schmitt trigger's input inverters at a third of its widths, with a
* plain-threshold NMOS tail as the trigger has, input tied to output. Its NMOS tail
* is weaker than the trigger's in proportion, so VCM sits above TG and the trigger's
* inputs keep their overdrive while VN has room to fall at the lower trip.
XR1 VCM VCM RP VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.65 ad=0.174 as=0.174 pd=1.78 ps=1.78
XR2 VCM VCM RN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 RP VCM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.84 l=0.35 ad=1.114 as=1.114 pd=8.26 ps=8.26
XR4 RN VCM VSS VSS sky130_fd_pr__nfet_01v8 w=0.48 l=0.5 ad=0.1392 as=0.1392 pd=1.54 ps=1.54 $ a tenth of the trigger's XM8

* PARK BUFFER
* Unity follower of VCM: it takes IFB while Q is low and feeds IREP in normal mode.
XB1 O1 VCM BT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2 a side: PARK within 10 mV of VCM at 3 sigma
XB2 O2 PARK BT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB3 O2 O2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4 O1 O2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5 BT NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA tail
XB6 PARK O1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB7 PARK NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three 2 uA sinks: PARK can sink 6 uA
XB8 PARK NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB9 PARK NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCB O1 PARK sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Miller, 0.2 pF

* CLAMP GATE
XRV VCM VCL VSS sky130_fd_pr__res_high_po_0p35 l=20 $ isolates VCM from kicks on the clamp gate

* WIRE LOAD
CW1 VCM VSS 10f $ estimated, removed once drawn
CW2 PARK VSS 10f
.ends
