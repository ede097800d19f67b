Design notes
============

Each note is a failure met while the first transistor-level cut was built, with
its cause and the fix taken. Figures name the bench and corner that made them.
Unless a note says otherwise, they come from ``signoff sim signoff/asdm.toml
BENCH --corner CORNER --samples 0`` on the schematic of the time.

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
tt_1v80_27C (loop bench) with 5 pF and railed at ff_1v90_85C with 5 pF (about 2.7 nA of
leakage). The bench uses 1 MOhm instead. Its pole is near 38 kHz, and at tt with
0.5 pF the phase margin moves by 0.014 deg (88.685 deg against 88.671 deg).

Quantizer too slow and its hysteresis equation off
--------------------------------------------------

The first Schmitt trigger ran 1.4 to 5 uA a branch with 2.4 um input devices and
a heavy tail-gate net TG. Its delay at 10 mV overdrive was 40.4 ns at tt, 34.5 ns
at ss and 17.2 ns at ff (qdelay), against 5 ns, because B has to slew from near
VP down to TG on gm times 10 mV before the cross-coupled pair regenerates. Its
lower threshold also ran away once IH/ID reached about 1: IH lands on TG, both
tails move, and at ss code 11 never switched.

The fix shortens the input devices to 0.65 um (about 10 uA a branch at tt),
moves both tails to their shortest L so TG carries a third of the gate load, and
shrinks the output inverter that loads B. hysdac's replica follows at half size
and its resistors grow by a third to hold the hysteresis at ss and ff. The delay
is now 6.8 ns (tt), 6.4 ns (ss) and 5.8 ns (ff), still over the 5 ns row, and
the hysteresis at code 01 is 129, 86 and 85 mV.

The recorded attempts, in scratch decks at tt unless marked (delay in ns,
hysteresis at code 01 in mV, equation error of the worst code in %):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from the first cut
     - Delay
     - Hysteresis
     - Equation error
   * - 0
     - first cut
     - 40.3
     - 134 (ss 119, ff 102)
     - 37 (ff 75)
   * - 1
     - input L 2.4 to 0.8 um, NMOS tail three times wider, pair W = 2 um
     - 9.1
     - 107
     - 53
   * - 2
     - input L 0.5 um, short-L tails
     - 5.4
     - 80.7
     - 93
   * - 3
     - input L 0.65 um, small output inverter, pair W = 0.6 um
     - 4.3
     - 79.8
     - 89
   * - 4
     - attempt 3 with dV 1.33 times larger
     - 4.8, ss 5.2, ff 4.4
     - 100, ss 73, ff 58
     - 79, ss 40, ff 240
   * - 5
     - attempt 4 with pair W = 1.2 um
     - 5.9, ss 5.9, ff 5.2
     - 121, ss 83, ff 78
     - 56, ss 25, ff 153
   * - 7
     - NMOS L 1.8 um, so the NMOS and PMOS overdrives match
     - 9.6
     - 93
     - 27
   * - 9
     - installed: attempt 5 with pair W = 1.6 um and 2.5/2 um hysdac units
     - 6.8, ss 6.4, ff 5.8
     - 129, ss 86, ff 85
     - 51, ss 22, ff 137

Five more attempts after run S1 (scratch decks, delay rise and fall at tt, ss,
ff) took the input devices to L = 0.5 to 0.6 um and grew hysdac's resistors to
hold the hysteresis:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change from the installed version
     - Delay (ns)
     - Hysteresis (mV)
   * - 10
     - input L 0.5 um, resistors 14 um
     - tt fall 2310, ss 4.9, ff 4.3
     - 121, 77, 74
   * - 11
     - input L 0.5 um, resistors 16 um
     - tt fall 2305, ss 4.9, ff 4.3
     - 136, 83, 82
   * - 12
     - attempt 11 with pair W = 2 um
     - tt fall 2748, ss 5.2, ff 4.6
     - 142, 85, 88
   * - 13
     - input L 0.55 um, resistors 15 um
     - tt not measured, ss 5.3, ff 4.7
     - 138, 86, 87
   * - 14
     - input L 0.6 um, resistors 14 um
     - tt fall 1982, ss 5.9, ff 5.2
     - 138, 89, 90

Attempt 11 meets both rows at ss and ff, but at tt the lower threshold moves with
the trigger's history. While Q is high, TG and IH drift down by about 2 mV/us,
with VN held near 50 mV by the hard-on NMOS tail, so after 3 us above the
threshold a step to 10 mV past the threshold measured on the slow triangle sits
short of it, and B creeps for about 2 us before the latch turns. Such a quantizer
would move its thresholds with the carrier's own period, so none of these was
installed.

Faster versions lose hysteresis at ff, where the LVT PMOS threshold is 0.16 V and
b0 reaches 0.67 V. The equation error comes mostly from the inverter ratio: with
sqrt(Kn/Kp) near 2 the square law of Eq. 9 and Eq. 10, written for matched
devices, overstates each threshold shift by (s + R)/(s + 1). Sizing for R near 1
(attempt 7) brought the error at tt to 27%, but raised VCM to 1.03 V at ff, where
the hysteresis then collapsed to 45 to 60 mV. Both rows stay open.

hysdac's half-size replica draws about one branch current, so hysdac takes
21.8 uA at tt against the plan's 8 uA.
