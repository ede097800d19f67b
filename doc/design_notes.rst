Design notes
============

Each note is a failure met while the first transistor-level cut was built, with
its cause and the fix taken. Figures name the bench and corner that made them.

PARK buffer latched to a rail
-----------------------------

The first PARK buffer put PARK on the output-side gate of its five-transistor
stage. With the PMOS common-source stage after it, the loop had positive
feedback, and the ratio bench read PARK at 0.02 V (tt_1v80_27C) and 1.87 V
(ff_1v90_85C), with IREP near 0.18 uA.

The fix swaps the pair's gates, so PARK drives the diode side of the mirror.
PARK now sits within 0.3 mV of VCM at all three corners in the ratio bench.

Feedback current 4.5% low at ss
-------------------------------

A long pfet_01v8 has a threshold near 1.1 V (1.2 V at ss and -20 C), so the PB
diode of two unit stacks sits at only 0.16 V at ss_1v70_m20C. The NMOS that feeds
it ran at that Vds while the IREF diode ran at 0.69 V, and the PB diode's stacks
ran at 1.5 V of Vds while the feedback units run at 0.45 V below their cascodes.
The ratio bench read IFB at 1.958 uA (tt), 1.910 uA (ss) and 1.980 uA (ff), and a
2% gain error alone would use up the function row at ss.

No cascode fits under 0.16 V, so the fix matches the voltages instead:

- the PB diode's stacks get the same LVT cascode as the feedback units, so every
  unit stack runs at the same Vds;
- the IREF diode XN1 runs with its drain held by XC1 at a replica of PB (PBR, a
  1.8/20 pfet diode at 1 uA plus the gate-source drop of XD1), so XN1 and XN2
  see the same Vds at every corner.

IFB is now 1.998 uA (tt), 1.986 uA (ss) and 1.999 uA (ff) in the ratio bench.

Input swap nearly off at ss
---------------------------

The loop bench at ss_1v70_m20C showed the same unity-gain frequency at 0.5 pF and
5 pF of photodiode. The PD-to-X transmission gate of plain devices had 0.90 V of
Vgs against a body-affected NMOS threshold of 0.95 V and a PMOS that was off,
about 36 kOhm in all, which cut the photodiode off from X above 0.9 MHz.

All four transmission gates in inswap are now LVT devices (nfet 2/0.15, pfet
2/0.35). Their off leakage is small because every switch sits between nodes held
near VCM.

Loop bench operating point with 1 GOhm
--------------------------------------

The plan put 1 GOhm across cint to set the loop bench's operating point. The
photodiode junction's own leakage flows through it: VINT sat 11 mV from VCM at
tt_1v80_27C with 5 pF and railed at ff_1v90_85C with 5 pF (about 2.7 nA of
leakage). The bench uses 1 MOhm instead. Its pole is near 38 kHz, and at tt with
0.5 pF the phase margin moves by 0.014 deg (88.685 deg against 88.671 deg).
