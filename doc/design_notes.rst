Design notes
============

Each note is a failure met while the transistor-level design was built, with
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

Hysteresis pair running as a switch
-----------------------------------

Read at code 01 with both inputs at VCM, where both states of the first cut
exist, the cross-coupled pair carried IH = 6.22 uA with Q low and 9.61 uA with
Q high at tt. With Q low, B rested at 1.59 V, XM5 was in triode, IH followed B
up to 1.67 V and the hysdac units were left 0.13 V of Vds, so the two thresholds
moved by currents that the triode headroom set. The same swing set the delay:
before a transition B rested within 0.1 V of a rail, and at 10 mV of overdrive it
slewed about 0.75 V at 0.12 V/ns before XM6 began to turn off.

We rebuilt the quantizer around a bounded B:

- A limiter ladder floats on TG. 1.5 uA runs from SH through four poly bars to
  TG and on through four more to SL, so SH and SL sit 0.22 V above and below TG
  and no net current enters TG. Replica diodes at SH and SL set the gates of two
  limiters on B (XMCH, XMCL), which take IH once B passes SH or SL. The level is a
  current through a kit resistor, not a device threshold.
- Q comes from a PMOS pair on B and TG with a 6 uA tail and a mirror load,
  followed by one inverter, so its trip sits at B = TG at every corner.
- The pair (XM5, XM6) is 6 um wide at L = 0.35 um, so 0.4 V of B - TG steers IH
  fully and the off device stays under 5% of IH at ff.
- In hysdac a string of four poly bars carries 1 uA in at GHI and out at GLO, so
  it sits on VCM without loading it and replaces the three 2 uA followers. The
  replica pair runs at L = 1.3 um, the diode at half a unit, and transmission
  gates pass BR to the switched units at every corner.

Every attempt below is a scratch deck with the bias, steer and outbuf of the
time (hysteresis at code 01 in mV, and the worse edge's delay at 10 mV overdrive
in ns, both on the schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Hysteresis tt, ss, ff
     - Delay tt, ss, ff
   * - 15
     - ladder at 33 mV, pair 1.6 um
     - no hysteresis: both states at B = TG
     - not measured
   * - 16
     - ladder at 0.12 V
     - latches, but the off device carries 15% of IH at tt and 28 to 36% at ff
     - not measured
   * - 17
     - pair 4 um, ladder 0.16 V
     - 88, not run, not run
     - 3.2, not run, not run
   * - 18
     - ladder 0.26 V, limiters at the replica's size, restoring tail 6 uA
     - 112, 81, 77
     - 3.7, 4.9, 4.3
   * - 19
     - inverters and tails 1.5 times wider, pair 6 um, hysdac string and
       transmission gates
     - 66, 69, 52
     - 2.9, 3.9, 3.2
   * - 20
     - inverters and tails 1.25 times wider, pair 5 um, hysdac replica at
       L = 1.3 um
     - 123, 126, 98
     - 3.1, 4.0, 3.8
   * - 21
     - attempt 20 with the hysdac units written as the drawn fingers and the
       string at 27 um
     - 128, 135, 100
     - 2.7, 3.4, 3.5

The hysteresis follows IH/ID only once B's rest lies beyond both the limiter's
release and the pair's steering window. A limiter in weak inversion releases IH
over about 0.1 V, and the pair at 10 to 16 uA steers over about 0.3 V, so a
ladder below about 0.2 V lets the trip start while the limiter still holds part
of IH (attempts 15 to 17). The bound is therefore 0.4 V of B - TG, twice the
0.2 V that was aimed at.

Drawn, attempt 21's quantizer missed the delay row at every corner: its
extraction put 15 fF of wiring on B and 17 fF on TG against the 2 fF estimated,
and qdelay read 5.1 to 7.0 ns. A schematic with those wire loads reproduced the
extracted figures within 0.3 ns, and showed that halving the wiring alone left
5.1 ns at ss. Attempt 22 widens the inverters and tails to 1.32/1.88 um and
5.3/2.5 um and the pair to 6 um, shortens the ladder to 0.22 V, and lengthens
hysdac's string to 35 um to hold the hysteresis, at the cost of about 10 uA at
tt. The block was then drawn again around short B and TG wires, which now carry
4.1 and 5.8 fF. In run S2 the drawn quantizer gives 3.31, 4.25 and 4.08 ns
(tt, ss, ff) and 125.6, 132.9 and 98.3 mV at code 01, with the equation still
31% off at tt and 84% at ff, so that row stays open after these eight attempts.

Steer switches opened together
------------------------------

The steer bench on the drawn block showed IFB jumping to 1.68 V at every edge of
Q with an ideal 2 uA source. The switch gates GX and GP were the complements of
the NOR phases, which never overlap high, so the PMOS switches never overlapped
on: both were open for 0.12 ns (schematic) to 0.27 ns (extracted) at each edge,
and the estimated 5 fF on IFB had hidden the gap. The block's comment claimed
the opposite.

GX is now driven from P2M and GP from P1M, so each switch gate is the delayed
phase of the other side. These never overlap high, the switches always overlap
on, and IFB is never interrupted. With the ideal source the swing of IFB over a
cycle fell from 749 mV to 229 mV on the schematic, and the rest is the gates'
coupling into a node that only the switches load.

Fingers carry more current than one wide device
-----------------------------------------------

hysdac's units were written as one w = 5 um device each and drawn as two fingers
of 2.5 um, like the diode XM17. The extracted block gave 14% more IH than its
schematic at tt, because the kit's model bins by width and gives one 5 um device
about 12% less current than two of 2.5 um. The schematic now writes each unit
as its two fingers, so the schematic and the drawn block agree and the units
run at twice the diode's current, as intended.

IH into TG at ss and the high codes
-----------------------------------

With Q high, IH enters TG, and the self-biased tails take it. At ss_1v70_m20C
and codes 10 and 11 this pushes TG to 1.37 and 1.49 V (hyst's operating points
in run S2), where the INN inverter's PMOS turns off and the hysdac units are
left 0.15 and 0.11 V of Vds. The hysteresis at those codes is still there (209
and 257 mV), but the two states' IH differ by 12 and 34%, and the hand equation
has no valid b0 for that state, so the hyst bench leaves eq_err_pct out at ss.
Code 01, the default, keeps 0.24 V of unit Vds and its two states' IH within
1.3%.

Limiter current far from the trip point
---------------------------------------

A limiter holds B while the input inverter pulls against it, so the quantizer's
current grows with the input's distance from the threshold. In run F1 (a scratch
deck at tt on the schematic blocks, INP held 0.3 V above VCM, at VCM, and 0.3 V
below) the quantizer drew 77, 36 and 50 uA. VINT stays above the window
whenever the photocurrent exceeds IFB, which happens inside the input range, so
the lower limiter's supply is now bounded (see Supply power at full scale).
VINT falls only while IFB is on, and IFB turns off at the lower threshold, so
no input in range holds VINT below the window, where the upper limiter works
against the INP inverter.

Crossing corners
----------------

Run X1 is ``make crossings``: each block's shortest bench (main, startup, ratio,
hyst, qdelay, loop) once at the four crossings, on the drawn steer, hysdac and
schmitt, outside CI. Every row holds except the project's own off_device row at
fast and hot at 1.7 V:

.. list-table::
   :header-rows: 1

   * - Row
     - ss_1v90_m20C
     - ff_1v70_85C
     - ss_1v70_m20C_rclow
     - ff_1v90_85C_rchigh
     - Limit
   * - Duty-cycle error at 1 uA
     - 0.046%
     - 0.157%
     - 0.380%
     - 0.085%
     - 2%
   * - Carrier at mid-scale
     - 0.732 MHz
     - 1.293 MHz
     - 1.336 MHz
     - 0.717 MHz
     - 0.5 to 2 MHz
   * - Edge skew
     - -0.067 ns
     - -0.051 ns
     - -0.044 ns
     - -0.069 ns
     - 1 ns
   * - Start-up
     - 13.9 us
     - 14.1 us
     - 14.0 us
     - 14.0 us
     - 20 us
   * - Replica ratio, no mismatch
     - 0.001%
     - 0.001%
     - -0.002%
     - 0.002%
     - +/- 0.5%
   * - Hysteresis at code 01
     - 134.1 mV
     - 91.3 mV
     - 88.7 mV
     - 134.7 mV
     - 80 to 160 mV
   * - Two states' IH apart
     - 0.79%
     - 1.41%
     - 0.55%
     - 4.30%
     - 10%
   * - Off device against IH
     - 0.13%
     - 5.37%
     - 0.87%
     - 4.36%
     - 5%
   * - Quantizer delay at 10 mV
     - 3.13 ns
     - 4.92 ns
     - 4.09 ns
     - 4.83 ns
     - 5 ns
   * - Phase margin, Cpd 0.5 pF and 5 pF
     - 91.1, 81.5 deg
     - 77.8, 77.3 deg
     - 79.3, 87.1 deg
     - 89.2, 77.6 deg
     - 45 deg

The off device at ff_1v70_85C carries 5.37% of IH. At 85 C the pair's
subthreshold slope is shallowest, so the same 0.4 V of B - TG shuts the off
device least far; no further cause was looked for. It stays open in signoff/pending with the margins of the
delay at the two fast, hot crossings (4.92 and 4.83 ns), which are the smallest
of any corner.

Loop model against the first cut
--------------------------------

The loop model (model/asdm.py) steps VINT from edge to edge. It takes the
hysteresis, the delays at five input slopes, IFB, the switch charge, the OTA's
gain and unity-gain frequency and the noise spectrum from the model bench's
block runs at each corner, and compares its mid-scale carrier with a short
transistor run of its own.

Run M1 puts the first cut's blocks (the tree of run S1) under the model bench, in
a scratch configuration, on the schematic. The first cut's quantizer has no NB
pin, so its instance in the quantizer deck loses that pin, and the static
thresholds are searched 10 mV either side of the triangle's instead of 2 mV.
Nothing else in the bench changes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - S1, main bench
     - Model bench's own transistor run
     - Model against S1
   * - tt_1v80_27C
     - 0.838 MHz
     - 0.823 MHz
     - 0.821 MHz
     - +1.8%
   * - ss_1v70_m20C
     - not run
     - 1.107 MHz
     - not run
     -
   * - ff_1v90_85C
     - 1.364 MHz
     - 1.377 MHz
     - 1.377 MHz
     - -1.0%

At ss the quantizer deck found no falling edge of Q while it looked for the
first cut's lower static threshold, even with a window of 80 mV below the
triangle's threshold. The first cut's lower threshold ran away at ss (see the
quantizer note above), and the cause of this miss was not looked for further.
On the drawn design the model is within 0.3% (tt), 0.04% (ss) and 0.8% (ff) of
its own transistor run (run S3).

The first cut's delays at the slowest slope (0.1 uA into 4.2 pF) were 40.9 ns
rising at tt and 24.1 and 27.9 ns at ff, against 16.6 and 20.0 ns on the drawn
design. The model takes each delay at its own slope, because the loop's rising
ramp at 5% of full scale is ten times slower than at mid-scale.

Code step up kicks the hysteresis units
---------------------------------------

The hyschange bench steps the code 01, 00, 11, 00, 10, 01 at 1 uA. On every
step that switches units on, the new units' gates, parked at VDD while off,
are connected to hysdac's common gate BR through their transmission gates. In
run H1 (scratch copies of the hyschange deck at ss, probing BR) the step pulled BR from 0.38 V to 1.07 V on 00 to 11, and IH nearly
vanished for about 50 ns. The quantizer then decides wherever VINT is, and the
first interval after the step is 0.60 to 0.61 of the settled half-period at
code 00 at every corner.

This is an early edge, not a double edge. In run H1 the step placed
from -20 to +20 ns around VINT crossing VCM gave no interval shorter than
197 ns. The rows hold (shortest pulse 131 to 209 ns, longest interval within
1.01 of the longer settled half-period). Parking the off units' gates near BR
was not taken. The redesigned hysdac keeps every unit's gate on BR and steers
the drains instead (see Fixed base of hysteresis units and steered code units).

Hysteresis equation at the trip points
--------------------------------------

Run S3 took the equation's terms with both inputs at VCM, where neither state
obeys the square law's premises. With Q low the upper limiter XMCH held B and
took 14.1 of the 16.5 uA of IH at tt, and with Q high IH on TG had already
weakened the PMOS tail. The hyst bench now reads the terms where each state
trips.

The states run, on the schematic blocks, finds each state's threshold by
bisection. INP starts 0.3 V on the resting side, ramps to a hold level and stays
there for 2.2 us, and the trial counts as held if Q keeps its level. Eleven
halvings between VCM and 0.3 V place the fold within 0.15 mV. INP is then held
3 mV short of the last trial that held, and the trip point's terms are read
there. The sum of the two bisected thresholds agrees with the sweep on the
extracted quantizer within 0.8 mV at every code and corner, so the operating
point and the sweep see the same trigger. hyst_mv still comes from the sweep
alone, and a failed states run now leaves out only its own figures.

XM1 to XM4 are now written as the two fingers that layout/schmitt.tcl draws
(0.66 um for the NMOS, 0.94 um for the PMOS). No other schmitt device is drawn
in fingers, and ``signoff extract signoff/schmitt.toml schmitt`` still matches.
The rest-point rows moved by less than 0.1 point against run S3 (ih_states
0.53, 1.36 and 0.75%, off_device 0.57, 0.22 and 4.33% at tt, ss and ff).

Run E1 is ``signoff sim signoff/asdm.toml hyst --corner CORNER`` at the three
corners on this tree. Its trip points at code 01:

.. list-table::
   :header-rows: 1

   * - Corner and state
     - IH into the switching node
     - Limiter current
     - ID
     - b
     - Switching PMOS Vds
     - VP, VN against rest
     - Threshold
   * - tt, Q low
     - 15.78 uA
     - 3.61 uA (XMCH, from B)
     - 11.56 uA
     - 0.426 V
     - 0.543 V
     - -3.0, -0.2 mV
     - 58.6 mV
   * - tt, Q high
     - 15.94 uA
     - 2.46 uA (XMCL, into B)
     - 7.76 uA
     - 0.348 V
     - 0.424 V
     - +17.0, -4.5 mV
     - 67.4 mV
   * - ss, Q low
     - 10.39 uA
     - 2.15 uA
     - 4.70 uA
     - 0.228 V
     - 0.595 V
     - -1.1, -0.1 mV
     - 58.6 mV
   * - ss, Q high
     - 10.82 uA
     - 1.50 uA
     - 1.70 uA
     - 0.122 V
     - 0.459 V
     - +26.5, -3.9 mV
     - 73.7 mV
   * - ff, Q low
     - 18.70 uA
     - 4.38 uA
     - 19.80 uA
     - 0.651 V
     - 0.497 V
     - -6.1, -0.5 mV
     - 46.6 mV
   * - ff, Q high
     - 18.69 uA
     - 3.15 uA
     - 16.42 uA
     - 0.599 V
     - 0.433 V
     - +7.3, -3.1 mV
     - 51.7 mV

A limiter still carries 14 to 23% of IH at the trip. With Q low XMCH takes it
from the switching node, and with Q high XMCL feeds it into B, so the other
inverter's NMOS carries it. At code 01 the tails move by at most 27 mV between
rest and trip, and reading b at the trip carries that movement.

We made three attempts of this method. Each takes b, IH and ID at the trip, and
they differ only in the algebra. The signed error of the equation against the
sweep is given per code (00, 01, 10, 11). Attempts 23 and 24 were evaluated with
a scratch script on E1's trip tables, and attempt 25 is the bench's own
eq_err_pct.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tt_1v80_27C
     - ss_1v70_m20C
     - ff_1v90_85C
   * - 23
     - b (s - 1)/(1 + R), IH the pair's on device, R from the switching
       inverter
     - +36.5, +28.1, +28.5, +36.8%
     - +10.7, +3.7%, none, none
     - +84.0, +73.0, +80.1, +92.3%
   * - 24
     - Eq. 13 and Eq. 15 each with its own feedback current:
       b (s - t)/(R + t), s from IH net of the limiter on the switching node,
       t from the off device and limiter on the other node
     - +2.3, +1.4, +2.4, +13.5%
     - -11.1, -14.8%, none, none
     - +23.0, +24.1, +35.0, +49.3%
   * - 25
     - attempt 24 with a PMOS current of 2 b Vds - Vds^2 once its Vds is under
       b, and R from the other inverter's currents and overdrives with the same
       law, since the switching PMOS may have left saturation
     - +4.0, +3.2, +5.2, +6.9%
     - -11.0, -19.1%, none, none
     - +21.9, +10.3, +3.7, +0.1%

Attempt 25 is installed (model/hysteresis.py, trip_shift). It reduces to
b (s - 1)/(1 + R) when the other node carries nothing and the PMOS is
saturated. Its worst code gives 6.9% at tt and 21.9% at ff. At ss there is no
figure: with Q high at codes 10 and 11 the INN inverter's PMOS is off at the
trip (b = -0.052 and -0.139 V), so the bench leaves eq_err_pct out and the row
stays open. This is the hysdac code range of finding 29, and ss must be run
again once the base of N0 units is in hysdac.

What remains is the square law itself:

- At ff the switching PMOS runs at 0.60 to 0.68 V of overdrive, and its Vds at
  the trip is under b at every code. A scratch copy of E1's states deck at ff
  that also probes vdsat (run E2) puts it past BSIM's own saturation edge from
  code 01 up (Vds 0.436 and 0.499 V against vdsat 0.519 and 0.553 V at code 01),
  and 0.03 to 0.09 V inside saturation at code 00. Code 00 is the worst code
  there (+21.9%). Its PMOS sits near the saturation edge, where BSIM's current
  still falls with Vds and the square law's does not. This was not separated
  further.
- At tt, codes 10 and 11 put the Q-high PMOS in triode too (Vds 0.214 and
  0.038 V against b 0.224 and 0.107 V).
- At ss with Q high b is only 0.12 V at code 01, near weak inversion, and the
  equation reads 19% low.
- The terms are read 3 mV short of each fold, so an exact square law would
  give the hysteresis 6 mV under the sweep's (10% at code 00, 2% at code 11).

A switching PMOS that leaves saturation at its own trip is a design fault of the
trigger, not of the equation. With Q low, B stands about 0.4 V above TG on its
limiter, which leaves the INP inverter's PMOS about 0.5 V between VP and B, less
than its overdrive at ff. With Q high, IH raises TG and does the same to the INN
inverter's PMOS. A smaller bound on B - TG, or a PMOS with a lower overdrive,
would give it room. Neither was tried here, because the trigger's sizes were
outside this change.

The states run now takes about 120 short transients a corner. In E1 the whole
hyst bench took 45 s (tt), 55 s (ss) and 47 s (ff) on one thread, of which the
sweep took 17 s at ff.

Fixed base of hysteresis units and steered code units
-----------------------------------------------------

hysdac now gives IH = Iu (N0 + HYS0 + 2 HYS1) with N0 = 15 fixed units. Every
unit and each of the diode's four fingers is one 2.5/2 um pfet, so a unit
carries a quarter of the replica's imbalance. The switched units (XM19A on D0,
XM20A and XM21A on D1) keep their gates on BR. A complementary pair on each bit,
gated by the code inverter's output, sends their drain current either to IH or
into VSS. The string is 33.5 um a bar.

We chose N0 from the trigger's Q-high state at ss_1v70_m20C, where IH enters TG
and lifts the tails. The estimate of N0 near 8 in the architecture note (section
After the rebuild) came from the units' Vds alone, but the INN inverter's PMOS
leaves its region first. Scratch copies of
the worktree with hysdac written for each N0 and the string at 35 um ran the hyst
bench with ``--schematic`` at ss_1v70_m20C (code 11 with Q high, and code 10 of
the previous block on its own tree):

.. list-table::
   :header-rows: 1

   * - hysdac
     - IH at code 11
     - INN PMOS overdrive b0
     - INN PMOS current
     - Unit Vds
   * - previous hysdac, code 10 (three units of two fingers)
     - 14.4 uA
     - -123 mV
     - 7 nA
     - 0.153 V
   * - N0 = 7, diode of two fingers
     - 13.8 uA
     - -72 mV
     - 68 nA
     - 0.182 V
   * - N0 = 15, diode of four fingers
     - 12.9 uA
     - 7 mV
     - 0.37 uA
     - 0.224 V

N0 = 15 is the smallest base that keeps both the PMOS above threshold and the
units above 0.2 V. With four diode fingers it gives code 01 the 4 Iu of the old
table, but the replica's bias moved with the diode, and IH at code 01 rose by 5%
(17.3 uA at tt). The string went from 35 to 33.5 um to bring it back to 16.7 uA.

The code step
~~~~~~~~~~~~~

A step up used to join units whose gates were parked at VDD to BR (see the note
on the code-step kick above). Now no unit's gate moves on a step. The IH-side
switch drops 3.3 to 6.5 mV at the unit current over the corners and crossings,
and a dumped drain rests within 6 mV of VSS. The
dumped units add about 2 uA of supply current at code 01 (two units of about
1 uA at tt).

The hyschange bench now prints first_err_pct, the worst over all steps of the
first whole interval after the first OUT edge at the new code against the
settled interval of the same kind at that code, as the magnitude of their ratio
less one. On a step down, an edge within
30 ns of the step is the quantizer acting on VINT that is already past the new
threshold, so the interval after the next edge is taken. With the narrower code
span, code 00 is only 7% faster than code 01, and at tt and ss the deck's first
run (to 12.5 us) finds no second fall of VINT after 11 us. The tt and ss figures
come from a scratch copy of the deck whose first run lasts 14 us, as the deck's
own first run now does. These figures are of the first drawing; run R3 gives
the two-row drawing's.

.. list-table::
   :header-rows: 1

   * - Figure (hyschange, drawn blocks extracted)
     - tt_1v80_27C
     - ss_1v70_m20C
     - ff_1v90_85C
   * - first_err_pct
     - 0.33%
     - 0.0045%
     - 0.0056%
   * - stall_ratio
     - 1.001
     - 1.008
     - 1.002
   * - pulse_min_ns
     - 436 ns
     - 525 ns
     - 391 ns
   * - duty_err_pct
     - 0.059%
     - 0.374%
     - 0.090%

Hysteresis and headroom
~~~~~~~~~~~~~~~~~~~~~~~

The figures come from ``signoff sim signoff/asdm.toml hyst --corner CORNER`` and
``signoff sim crossings/crossings.toml hyst --corner CORNER``. The hysteresis is
swept on the extracted hysdac and schmitt. Unit Vds (VDD - V(IH)), the INN
PMOS's overdrive and the off device come from the schematic states run. The
switched units' own Vds, which includes the switch drop, was read from a scratch
copy of the states deck that probes D0 and D1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vh at 00, 01, 10, 11 (mV)
     - Worst unit Vds (code 11, Q low)
     - Switched unit Vds, code 11
     - Least INN PMOS b0 (code 11, Q high)
     - Off device, worst
   * - tt_1v80_27C
     - 118.6, 127.6, 137.1, 147.9
     - 0.322 V
     - 0.316 V
     - 268 mV
     - 0.28%
   * - ss_1v70_m20C
     - 127.4, 138.7, 151.1, 164.6
     - 0.234 V
     - 0.227 V
     - 35 mV
     - 0.07%
   * - ff_1v90_85C
     - 93.4, 99.1, 106.0, 112.9
     - 0.353 V
     - 0.351 V
     - 527 mV
     - 3.93%
   * - ss_1v90_m20C
     - 126.3, 135.4, 145.8, 155.6
     - 0.306 V
     - 0.297 V
     - 182 mV
     - 0.05%
   * - ff_1v70_85C
     - 88.9, 95.3, 101.4, 107.9
     - 0.287 V
     - 0.285 V
     - 434 mV
     - 4.65%
   * - ss_1v70_m20C_rclow
     - 81.6, 88.1, 94.9, 101.9
     - 0.259 V
     - 0.253 V
     - 146 mV
     - 0.41%
   * - ff_1v90_85C_rchigh
     - 133.8, 142.3, 150.9, 158.3
     - 0.262 V
     - 0.259 V
     - 479 mV
     - 3.84%

The off device at ff_1v70_85C now stays under 5% (4.65% against 5.37%), since
the top code carries less IH. At ss_1v70_m20C the INN inverter's PMOS keeps only
35 mV of overdrive at code 11 with Q high, which is the thinnest margin of the
block.

The first drawing
~~~~~~~~~~~~~~~~~

The first drawing of this hysdac, since redrawn in two rows (see IH wiring), had
one unit row. It held 22 fingers and two dummies, mirrored about its middle, with
the diode fingers and XM19A near the middle and XM20A and XM21A opposite each
other. That block was 103.5 by 11.6 um (1196 um2, against 767 um2 before). It was
clean in Magic's full rules and the kit's KLayout deck and matched in netgen.
``signoff run signoff/hysdac.toml`` ended SIGNOFF PASS, with the weight row at
1.25% worst over 30 samples at each of the three corners (ss_1v70_m20C, sample
15). The row now compares IH(c) with (N0 + c)/N0 IH(00), and N0 is the n0
parameter of ``benches/hysdac_weights.sp``, which tests/test_hysdac.py checks
against the block and its layout script.

IH wiring
~~~~~~~~~

The first drawing of the new hysdac put about 24 fF of wiring on IH, half of it
to BR. IH's m2 track ran the whole unit row in channel row 0, just under the gate
contacts and across every unit's BR gate line, and D0 ran beside BR in row 3. At
ff_1v70_85C the quantizer delay was 5.25 ns with hysdac extracted, against 4.84
ns with hysdac as a schematic.

The units are now drawn in two rows of eleven, one over the other. Each row is
mirrored about its middle and has a dummy at each end.

- The lower row hangs from y = 0 like the other pfets. It holds every unit whose
  drain is not IH, with XM19A in the middle, the four diode fingers beside it and
  XM20A and XM21A opposite each other, and four base units at its ends. Its
  sources drop beside the gate contacts to a VDD track in the channel, so nothing
  crosses the space above the row.
- The upper row holds the other eleven base units and is hung upside down, with
  its gate contacts, its own BR track and the VDD rail above it. That BR track
  meets the channel's BR row beyond the right-hand dummies.
- IH runs on a 0.14 um m2 track between the rows, and each IH drain reaches it
  through one short line. D0 has a second such track from the switch section to
  XM19A. The D0 track is 0.5 um above the lower row, IH is 0.5 um above D0, and
  the upper row begins 0.5 um above IH. At code 01 D0 follows IH through the
  switch, and it no longer runs beside BR.
- A unit's drain keeps its contacts and metal only over the 0.6 um at the
  track's end, which removes most of the drain metal beside the gate. Sources
  keep their full contacts. Every unit and dummy uses the same cell.
- The units stand 2.9 um apart instead of 3.24 um, as close as the side lines of
  neighbouring columns allow.

The capacitances are the Cw lines of the netlist extracted by ``signoff run
signoff/hysdac.toml``:

.. list-table::
   :header-rows: 1

   * - Wiring capacitance
     - First drawing
     - Two rows
   * - IH to BR
     - 12.04 fF
     - 1.97 fF
   * - IH to VDD
     - 8.29 fF
     - 4.60 fF
   * - IH to VSS
     - 1.50 fF
     - 0.11 fF
   * - IH to D0
     - 0.29 fF
     - 2.19 fF
   * - IH to D1, GHI, HYS0B, HYS1B, HYS0 and HYS1
     - 1.58 fF
     - 0.45 fF
   * - IH, total
     - 23.70 fF
     - 9.32 fF
   * - D0, total (to BR)
     - 12.16 fF (5.15 fF)
     - 4.85 fF (0.36 fF)

Most of what IH keeps to VDD is the fringe of its 40 um track to the n-well. The
coupling to D0 costs nothing at code 01, where D0 follows IH. At codes 00 and 10
D0 sits near VSS, and its 2.2 fF loads IH like any other grounded wiring.

The delays come from scratch runs of the qdelay bench on a copy of the worktree
with each layout, with schmitt and steer extracted as well:

.. list-table::
   :header-rows: 1

   * - Run
     - First drawing
     - Two rows
   * - ``signoff sim crossings/crossings.toml qdelay --corner ff_1v70_85C``
     - 5.254 ns (rise), fall 4.02 ns
     - 4.931 ns (rise), fall 4.18 ns
   * - ``signoff sim signoff/asdm.toml qdelay --corner ff_1v90_85C``
     - 4.376 ns (rise), fall 3.19 ns
     - 4.099 ns (rise), fall 3.31 ns

The crossing corner now meets the 5 ns limit, but it stays 0.43 ns short of the
4.5 ns aim. With hysdac as a schematic the delay there is 4.84 ns, so the rest
has to come from the trigger.

The block is 64.0 by 14.7 um (938 um2, against 1196 um2), and its wiring
totals 147.4 fF against 167.8 fF. ``signoff run signoff/hysdac.toml`` ends
SIGNOFF PASS, clean in Magic and the kit's KLayout deck and matched in netgen.
The weight row reads 0.79% worst over 30 samples at each of the three corners
(ss_1v70_m20C, sample 7).

Model bench on the redesigned hysdac
------------------------------------

With the fixed base of units in hysdac, the model bench stopped at tt and ss.
At tt the fall delay on the slowest ramp (0.1 uA into 4.2 pF) read -1.2 ns, and
model_params rejected it as not positive. At ss the search for the static lower
threshold found no fall of Q at all.

The static search moved INP from its setting level to 2 mV short of the
triangle's threshold in 0.5 us, at about 380 mV/us. A scratch copy of the
quantizer deck at ss on the schematic blocks showed Q falling during that move,
2 mV short of the triangle's threshold, while a 0.3 mV/us approach from 5 mV
short found the fold 0.25 mV beyond it. A fast move pulls the lower threshold
ahead, and at ss, with the INN inverter's PMOS at about 1 uA in the Q-high
state, the pull is larger than the search window. Holding Q high for 1 us or
20 us before the approach gave the same fold within 1 uV, so no slow node is
involved.

The deck now moves INP at the triangle's 30 mV/us and approaches each threshold
from 5 mV short over 6 mV. With the static thresholds found, the fall delays on
slow ramps are small and can be negative: the ramp itself pulls the lower
threshold ahead. In a scratch run of the model bench on the first drawing of
this hysdac the pull reached 0.44 mV at ss (slope 0.12 V/us), and in run R3, on
the two-row drawing, 0.13 mV at ss on the slowest ramp. The model takes a delay
as it is measured, negative ones too, since the loop model adds it to the
crossing of the static threshold. model_params and the model reject a delay
whose advance, slope times delay, exceeds 0.5 mV, about a third of the kick that
INP takes at a Q edge, since a failed measure gives an advance of many
millivolts.

Run R3 gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27C
     - ss_1v70_m20C
     - ff_1v90_85C
   * - Fall delay, 0.1 and 1.9 uA ramps
     - 4.28, 4.31 ns
     - -5.31, 2.90 ns
     - 12.24, 6.30 ns
   * - Rise delay, 0.1 and 1.9 uA ramps
     - 15.6, 7.1 ns
     - 17.9, 8.1 ns
     - 19.9, 8.4 ns
   * - SNDR
     - 72.1 dB
     - 72.3 dB
     - 70.0 dB
   * - Model against transistors, carrier
     - 0.31%
     - 0.06%
     - 0.89%

CI's cost
---------

The clean-clone CI run of the previous tree took 361 CPU-minutes. Every long
transient was written ``tran 0.5n T``, which also bounds ngspice's step at
0.5 ns, so the loop benches paid for half-nanosecond steps through microseconds
of slow ramps. Each transient deck now states its own bound and the reason:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - Now
   * - main, inl, startup, testfall, hyschange, testmode, model (transistor run),
       overrange
     - 0.5 ns bound, trtol 7
     - 4 ns bound, trtol 1
   * - testmode
     - to 30.5 us, code read at 30 us
     - to 29.5 us, code read at 29.4 us (valid from 29.2 us)
   * - qdelay, model (triangle)
     - 5 ns bound by default
     - 5 ns, written out
   * - qdelay (step run)
     - 0.2 ns bound by default
     - 0.2 ns, written out

With ngspice's default trtol of 7 and a 4 ns bound, the error control stepped
across the quantizer's trip and the periods scattered by up to 1% at ss. trtol=1
keeps them at a 0.5 ns run's within the tolerances below at about the same
cost. Each deck saves only the nodes that its measures, post script or plots read.

Run B1 ran the eight changed benches at the three corners on a scratch copy of
this tree with the old step settings restored. Run A1 ran them on the same tree
with the new settings. Both ran with seven to eight runs at a time on eight
cores. The tolerance stated for each figure is what the new settings must hold
against the old:

.. list-table::
   :header-rows: 1

   * - Figure (tolerance)
     - tt_1v80_27C, B1 / A1
     - ss_1v70_m20C, B1 / A1
     - ff_1v90_85C, B1 / A1
   * - main duty error (0.01%)
     - 0.0580 / 0.0569%
     - 0.3729 / 0.3744%
     - 0.0890 / 0.0798%
   * - main carrier (0.5%)
     - 0.8564 / 0.8569 MHz
     - 0.7125 / 0.7128 MHz
     - 1.2029 / 1.2041 MHz
   * - main skew (0.02 ns)
     - -0.065 / -0.063 ns
     - -0.057 / -0.063 ns
     - -0.050 / -0.050 ns
   * - main power (0.1%)
     - 234.97 / 234.98 uW
     - 163.88 / 163.89 uW
     - 319.53 / 319.52 uW
   * - inl INL (0.005% FS)
     - 0.0063 / 0.0046%
     - 0.0049 / 0.0065%
     - 0.0087 / 0.0072%
   * - inl offset (0.005% FS)
     - 0.0022 / 0.0022%
     - 0.0016 / 0.0015%
     - 0.0509 / 0.0508%
   * - inl gain error (0.01%)
     - 0.0990 / 0.1001%
     - 0.7329 / 0.7328%
     - 0.0588 / 0.0618%
   * - testmode code, 10 samples and the saturated start (no change)
     - same in all 11 runs
     - same in all 11 runs
     - same in all 11 runs
   * - testmode duty (0.01%)
     - within 0.0023% over the 33 runs
     -
     -
   * - startup time (0.05 us)
     - 14.081 / 14.075 us
     - 14.536 / 14.533 us
     - 13.546 / 13.545 us
   * - testfall resettling (0.01 us)
     - 0.293 / 0.293 us
     - 0.354 / 0.356 us
     - 0.204 / 0.203 us
   * - hyschange stall ratio (0.01)
     - 1.0012 / 1.0014
     - 1.0075 / 1.0078
     - 1.0018 / 1.0025
   * - hyschange shortest pulse (5%)
     - 436 / 446 ns
     - 525 / 544 ns
     - 391 / 390 ns
   * - hyschange first interval (0.5 point)
     - 0.33 / 0.63%
     - 0.004 / 0.097%
     - 0.006 / 0.124%
   * - hyschange duty error (0.01%)
     - 0.0590 / 0.0588%
     - 0.3744 / 0.3751%
     - 0.0896 / 0.0921%
   * - model, transistor carrier (0.5%)
     - 0.8564 / 0.8567 MHz
     - 0.7125 / 0.7128 MHz
     - 1.2028 / 1.2035 MHz
   * - model SNDR (0.1 dB)
     - 72.1 / 72.1 dB
     - 72.3 / 72.3 dB
     - 70.0 / 70.0 dB
   * - qdelay delay (0.02 ns)
     - 3.268 / 3.268 ns
     - 3.750 / 3.750 ns
     - 4.376 / 4.376 ns

Every figure stays inside its tolerance. The shortest pulse after a code step
moves most, 3.7% at ss, because the step is placed where VINT crosses VCM in the
deck's first run, and that crossing moves by about 5 ns with the step settings.
The carriers at 5% and 95% of full scale, which no row judges, moved by up to
0.58% at ss (inl and testfall), where a run holds only nine periods.

The eight benches took 6,573 s in B1 and 2,736 s in A1, the model bench apart
(it stopped at tt and ss in both, see Model bench on the redesigned hysdac; its
later runs took 232 s and 194 s). testmode went from 3,163 to 1,617 s over its
33 runs, inl from 1,630 to 363 s and startup from 584 to 160 s. The times are
each run folder's last file against its first, so they include the post
scripts.

Crossing corners after the hysdac redesign
------------------------------------------

Run X2 is ``make crossings`` on this tree: the drawn steer, schmitt and the
two-row hysdac, with main, startup, ratio, hyst, qdelay and loop at the four
crossings. crossings/crossings.toml now also judges the unit Vds and the
switching PMOS. Every row holds:

.. list-table::
   :header-rows: 1

   * - Row
     - ss_1v90_m20C
     - ff_1v70_85C
     - ss_1v70_m20C_rclow
     - ff_1v90_85C_rchigh
     - Limit
   * - Duty-cycle error at 1 uA
     - 0.046%
     - 0.157%
     - 0.386%
     - 0.085%
     - 2%
   * - Carrier at mid-scale
     - 0.725 MHz
     - 1.244 MHz
     - 1.344 MHz
     - 0.684 MHz
     - 0.5 to 2 MHz
   * - Edge skew
     - -0.063 ns
     - -0.056 ns
     - -0.030 ns
     - -0.071 ns
     - 1 ns
   * - Start-up
     - 13.9 us
     - 14.1 us
     - 14.0 us
     - 14.0 us
     - 20 us
   * - Replica ratio, no mismatch
     - 0.001%
     - 0.001%
     - -0.002%
     - 0.002%
     - +/- 0.5%
   * - Hysteresis at code 01
     - 135.7 mV
     - 95.4 mV
     - 88.5 mV
     - 143.2 mV
     - 80 to 160 mV
   * - Two states' IH apart
     - 0.23%
     - 0.32%
     - 0.22%
     - 0.64%
     - 10%
   * - Off device against IH
     - 0.05%
     - 4.61%
     - 0.38%
     - 3.75%
     - 5%
   * - Least unit Vds
     - 0.291 V
     - 0.288 V
     - 0.246 V
     - 0.264 V
     - 0.2 V
   * - Least switching PMOS overdrive
     - 0.173 V
     - 0.475 V
     - 0.148 V
     - 0.521 V
     - above 0
   * - Quantizer delay at 10 mV
     - 3.00 ns
     - 4.93 ns
     - 3.95 ns
     - 4.74 ns
     - 5 ns
   * - Phase margin, Cpd 0.5 pF and 5 pF
     - 91.1, 81.5 deg
     - 77.8, 77.3 deg
     - 79.3, 87.1 deg
     - 89.2, 77.6 deg
     - 45 deg
   * - Equation error, worst code (printed)
     - 12.9%
     - 13.6%
     - 16.5%
     - 7.3%
     - 25%

The off device at ff_1v70_85C is now under 5% (4.61% against 5.37% in X1),
since the top code carries less IH. Three aims of the plan are still missed at
the crossings: the quantizer delay is 4.93 ns at ff_1v70_85C and 4.74 ns at
ff_1v90_85C_rchigh against 4.5 ns, and the hysteresis at code 01 is 88.5 mV at
ss_1v70_m20C_rclow and 143.2 mV at ff_1v90_85C_rchigh against 95 to 140 mV.
The hysteresis follows the poly resistors of hysdac's string and of the limiter
ladder, which run together. With hysdac as a schematic the delay at
ff_1v70_85C is 4.84 ns (see IH wiring), so the rest of the 4.5 ns aim has to
come from the trigger and its wiring. These stay in signoff/pending.

Two benches that stopped on the redesigned hysdac
-------------------------------------------------

Run R2, the first release run of the two-row hysdac, stopped on two benches
whose post scripts found no settled periods:

- The hyschange bench's second segment at code 00 lasted 5 us. At ss its
  half-period is 0.65 us, and after the step from 11 only two whole periods
  agreed within 0.5% before the next step, where the post script needs three.
  The segment now lasts 7 us and the record 54 us. With it the hyschange rows
  hold at every corner (first interval within 0.09% of the settled one,
  shortest pulse 390 ns, longest interval 1.008 of the settled half-period).
- The zero bench recorded 1.2 ms, which held two periods of about 420 us
  between falls. Successive periods read 425.8, 415.9 and 424.8 us in a 1.4 ms
  record, 2.4% apart, with ngspice's default trtol of 7. The deck now runs with
  trtol=1, as the loop benches do, and records 1.4 ms.

Hysteresis equation on the redesigned hysdac
--------------------------------------------

With the fixed base of units, attempt 25's equation has a figure at every
corner, since no state's PMOS is off any more. Run R3 gives, per code (00, 01,
10, 11):

.. list-table::
   :header-rows: 1

   * - Corner
     - Error against the sweep
     - Q-high PMOS at rest, b0 and ID
     - IH
   * - tt_1v80_27C
     - 3.2, 3.1, 2.9, 2.4%
     - 342 to 287 mV, 7.4 to 4.9 uA
     - 15.6 to 18.7 uA
   * - ss_1v70_m20C
     - 18.9, 21.8, 26.4, 34.6%
     - 115 to 10 mV, 1.55 to 0.29 uA
     - 10.5 to 12.5 uA
   * - ff_1v90_85C
     - 12.0, 10.9, 8.7, 8.3%
     - 597 to 570 mV, 15.6 to 12.8 uA
     - 19.7 to 23.5 uA

The row of 25% holds at tt and ff and misses at ss, where the error grows with
the code. There the INN inverter's PMOS, the switching device with Q high,
rests near threshold and carries a twentieth to a fortieth of IH at codes 10
and 11. Near weak inversion its current rises more slowly with overdrive than
the square law's, so the law overstates how far TG must move before the state
flips, and the equation reads the Q-high threshold shift low (57.9 mV against
the bisected 73.2 mV at code 01). The Q-low state at ss, whose PMOS keeps
285 mV, reads 17% low at every code. This is the third data set of the
trip-point method and the row stays open with it. Gating the trigger's tails
from both B and TG would keep IH from lifting the Q-high state's PMOS tail and
is the remedy left. It changes the trigger and its layout, and was not taken in
this change.

Lower trip made through the tails
---------------------------------

Run R3's trip tables showed why the equation missed at ss. At the lower trip
(Q high, INP falling, INN at VCM) IH enters TG, and the INN inverter, whose
input is fixed, can sink it only through the tails. Their gate is TG, so TG
rose, the PMOS tail weakened, VP fell by 0.11 to 0.18 V, and the switching PMOS
was left with 137 to 56 mV of overdrive and 2.0 to 0.68 uA, against 230 mV and
4.7 uA at the upper trip.

The two trips are mirror images when VP and VN both fall by about the threshold
shift at the lower trip and the tails' currents stay the same: the INN
inverter then sees its input a shift above its tails, as the INP inverter does
at the upper trip. A triode tail on TG cannot do that. It needs TG to rise by
the shift times its overdrive over its own drop, which at ss was several times
the shift, and the PMOS tail, with the larger overdrive and the smaller drop,
moved VP the most. The cure is a tail pair whose two halves respond alike to a
small rise of TG:

- XM8 is a plain-threshold NMOS tail, 4.5/0.5. Its gate drive at TG is about
  0.1 V less than a low-threshold device's, so it runs near saturation and a
  small rise of TG lowers VN by the shift.
- XM7, the PMOS tail, takes its gate from SH, the top of the limiter ladder,
  0.27 V above TG. Its overdrive falls by as much, so the same rise of TG
  lowers VP by about as much as VN. Its gate load stays behind the ladder's
  resistors and off TG.
- XM7B, a 1 um leg on INN, holds VP where TG rises far at the high codes. It
  sets the slope of the trip ratio over the codes.
- TG now sits below VCM (the VCM replica's NMOS tail is weaker in proportion
  than the trigger's): at rest with Q low, 118, 86 and 156 mV below it at tt,
  ss and ff in run R5. That keeps every hysdac unit at 0.2 V of Vds at ss,
  since the unit's drain sits a source-gate drop of the pair above TG.

Run T1 (scratch copies of the tree, the hyst and qdelay benches with
``--schematic``) settled the sizes. The table gives the lower trip's
switching-PMOS current over the upper trip's at ss_1v70_m20C, codes 00 to 11:

.. list-table::
   :header-rows: 1

   * - Tails
     - hysdac
     - Lower over upper trip
     - Unit Vds at ss
     - Schematic delay
   * - R3's: 5.3 um PMOS and 2.5 um low-threshold NMOS, both on TG
     - N0 = 15
     - 0.43 to 0.16
     - 0.212 V
     - 3.98 ns at ff_1v70_85C
   * - 24 um PMOS and 3 um plain NMOS, both on TG through 88 kOhm of poly
     - N0 = 15
     - 1.08 to 0.85
     - 0.178 V
     - 4.65 ns at ff_1v70_85C
   * - 5.3 um PMOS on INN, 2.5 um plain NMOS on TG
     - N0 = 15
     - 1.43 to 1.49 (codes 00 to 10)
     - 0.123 V
     - 2.94 ns at ff_1v90_85C
   * - 10 um PMOS on SH, 1.5 um leg on INN, 5 um plain NMOS on TG
     - N0 = 7
     - 1.19 to 0.88
     - 0.213 V
     - 3.06 ns at ff_1v70_85C

A wide PMOS tail on TG made both trips alike, but its drain and gate cost
0.7 ns even behind a resistor, and TG sat too high for the units. A PMOS tail
on INN alone held VP up and left the lower trip 43% stronger. Gating the PMOS
tail from SH keeps its load off TG and lets TG sit lower, and it brought the
delay back under R3's. The built sizes (10 um on SH, a 1 um leg, 4.5 um NMOS)
come from the same search with the final hysdac.

The ladder's bars went from 34 to 42 um at the same time. The limiters then
carry less of IH at the trips, the hysteresis follows the poly less (ss over ff
fell from 1.47 to 1.44), and SH sits high enough above TG for the PMOS tail.
The longer bars cost delay at ss, and on the drawn trigger a restoring stage at
3 uA gave 5.3 ns there, so XP13 stays at 6 uA (4.6 ns with 6 uA on the same
extraction, 4.22 ns in R5 with hysdac extracted too).

The start-up bench now forces SH with TG, since SH gates the PMOS tail. With
both a supply above VDD's 0 V at the start, ngspice stopped at ff 5 ps into the
forced-high run with a time step too small at reltol=1e-4, though any one of
several small changes of the trigger let it run. The bench runs at
reltol=1e-3, ample for a start-up time read to 10% of the period.

A select that selects
---------------------

With the lower trip mended, N0 fell from 15 to 7. The units grow through the
unit-to-diode ratio: the diode has two fingers instead of four, so each unit
carries half of the replica's imbalance, 2.1 uA at tt, and the replica's
current is unchanged. Seven is the fewest that keeps the trip ratio within
20% at code 11 at ss; with six the span of IH over the codes widens to 1.5 and
the ratio at ss leaves the window at both ends. IH(11)/IH(00) is therefore
10/7, a little under the aim of 1.5 (ih_span 1.42 to 1.43 in R5). The
string's bars went from 33.5 to 29 um, which puts code 01 at 14.1 uA at tt.

The supply stays under 240 uW at tt. Against R3's 235.0 uW (schematic figures
from ``signoff sim signoff/asdm.toml main --schematic`` at tt in run T1, where
R3's tree gave 234.9 uW):

.. list-table::
   :header-rows: 1

   * - Block
     - Change
     - Supply
   * - schmitt
     - tails moved, more current with Q high
     - +10 uW
   * - bias
     - VCM replica at half its current
     - -10 uW
   * - hysdac
     - IH at code 01 from 16.7 to 16.4 uA, the replica unchanged
     - -1 uW

Hysteresis under mismatch
-------------------------

The hystmc bench runs the triangle at code 01 through the netlist given, ten
mismatch samples a corner. Run M2 (scratch copies, ``--schematic``) read the
spread at ss, where it is widest, with one block's mismatch on and every other
block at its nominal models:

.. list-table::
   :header-rows: 1

   * - Mismatch on
     - Hysteresis over ten samples at ss
   * - hysdac alone
     - 134 to 159 mV
   * - schmitt alone
     - 139 to 153 mV
   * - bias alone
     - 144 to 157 mV
   * - every block
     - 125 to 160 mV

hysdac sets most of the spread, and the three blocks add. Three changes were
tried, each at ss and tt:

1. The replica at three times its area (W and L): the spread at ss was 1.28 before and after, since sample 2 stayed at 160 mV. It was kept, since it costs no current.
2. The units and the diode at four times their area (5/4 fingers), and the replica at 4.5 times: no change (1.30 and 1.29).
3. The string's mirrors (hysdac's XM1 to XM4 and the bias block's NH diode) at four times their area: the spread at ss fell to 1.23, but the longer devices moved IH by 20% at tt and 27% at ff and the ratio of ss over ff rose to 1.79, so it was not kept.

Run R4, the release run one tree before R5, then read up to 161.3 mV at ss
with the drawn trigger, one sample over the row. The string's bars went from 30
to 29 um, which lowers IH by about 3% at every corner and puts code 01 at 91.9,
112.1 and 132.2 mV (ff, tt, ss) in R5, with the ten samples inside 82.5 to
154.7 mV. The spread, largest over smallest, is 1.25 (tt), 1.33 (ss) and 1.20
(ff) in R5, against the aim of 1.25, and that aim stays listed, as does the
plan's 95 mV at ff, which this centring gives up. The test-mode code at ss
keeps its floor of 10 (run R5).

Feedback units for the replica ratio
------------------------------------

The plain-threshold device in the VCM replica changed the order in which the
kit's mismatch draws reach every later device, and with that draw the replica
ratio read -0.51% at ss against 0.5% at mean - 3 sigma. fbsource had not
changed. Three draws of the same fbsource gave one sigma of 0.116, 0.155 and
0.121% at ss, so the row's margin was the luck of the draw. Longer cascodes
(16/4 and 8/2) left it at 0.154% on the same draw, since the cascodes are not
what mismatches. Six-device unit stacks of 12/20 raised the units' overdrive but
left PB at 0.09 V at ss and IFB 12% low, so the units keep their W/L and grow in
area: five 15/20 devices a unit (1,500 um2), the bias block's two PB stacks
alike, and the replica mirror at eight 16/20 devices a side (2,560 um2). On
their draw in R5 one sigma is 0.099, 0.109 and 0.090% (tt, ss, ff), and the row
reads -0.35 to 0.31% at ss.

The units' gates now hold about 60 pF, so XS5, which pulls PB down after a
supply step, is three times wider. The start-up row reads 17.7, 18.3 and 17.2 us
(tt, ss, ff) in R5, against 14.1 to 14.5 us with the smaller units. The planted
fault short_replica_stack follows the longer stack: the stack loses one of its
eight devices, so IREP runs 14% high.

A code step just before a decided edge
--------------------------------------

R4 also failed the first-interval row at ff, at 16.4%. The step from 00 to 10
came 2.5 ns before an OUT edge that the quantizer had already decided at 00, and
the interval after that edge ran from 00's threshold to 10's. With the string at
29 um the edges moved, and R5 reads 0.11, 0.04 and 0.11% (tt, ss, ff) with the
row's check as it was. The check is kept: an edge inside the quantizer's delay
after a step up still counts as the first edge at the new code, so the row can
fail again on an unlucky phase. That case stands in signoff/pending.

Crossing corners after the lower trip was mended
------------------------------------------------

Run X3 is ``make crossings`` on the tree of R5 (with ``-j 2``, since the release
run shared the machine). Every row holds at the four crossings:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at the crossings
   * - quantizer delay at 10 mV
     - 4.30 ns (ff_1v70_85C), against X2's 4.93 ns
   * - hysteresis at code 01
     - 81.1 mV (ss_1v70_m20C_rclow) to 143.2 mV (ff_1v90_85C_rchigh)
   * - trip ratio
     - 1.172 (ss_1v70_m20C_rclow)
   * - switching PMOS, rest and trip
     - 0.209 V (ss_1v70_m20C_rclow)
   * - hysdac unit Vds
     - 0.252 V (ss_1v70_m20C_rclow)
   * - off device
     - 3.30% (ff_1v70_85C)
   * - start-up
     - 18.0 us (ff_1v70_85C)
   * - carrier
     - 0.682 MHz (ff_1v90_85C_rchigh) to 1.453 MHz

The delay aim of 4.5 ns now holds at every corner and crossing. The hysteresis
at ss_1v70_m20C_rclow is 1.1 mV inside the row, and the 95 to 140 mV aim is
missed at both passive crossings, as expected while dV follows the poly.

Supply power at full scale
--------------------------

IFB sits a little below 2 uA (1.998 uA at tt and 1.984 uA at ss in the model
bench's rig, run R6), so a photocurrent between IFB and 2 uA is more than the loop can
balance. OUT then stays high, VINT runs to 1.789 V and X falls onto inswap's
clamp. Only the main bench, at 1 uA, read the supply, and on the tree of run R5
the fullscale bench read 420.1 uW at tt with 2 uA in, against the 250 uW row.

The quantizer drew the difference. With INP above the upper threshold, B sits
low and XMCL feeds it against the INP inverter's NMOS. That current returns
through XM8, so VN rises, the INN inverter's NMOS weakens and TG rises. The
ladder floats on TG, so GL rises with it and XMCL feeds more. In run P1 (scratch
copies of the tree, schematic, code 01, tt) a sweep of INP read XMCL at 10 uA
with INP at 0.9 V (VCM is 0.91 V) and Q high, 29.5 uA at 1.0 V and 131 uA with
INP on VDD, where the quantizer drew 146.7 uA against 37 to 52 uA between the
thresholds. With 2 uA in, X sits at 0.553 V (a scratch copy of the fullscale
bench at tt, with the trigger drawn as built).

XMCL's drain is now its own net CL, fed from VDD by XP14, two 8/1 fingers gated
by PR. XP14 passes at most 16.0, 13.8 and 18.4 uA (tt, ss, ff), which is about
the limiter's own current just past the upper trip, and follows it over the
corners. The limiter carries 0.8 to 3.1 uA at the lower trip (hyst bench, run
R6), so the hysteresis moves by less than 1 mV. Run P1 chose the size, with the falling edge of the qdelay bench
on the schematic:

.. list-table::
   :header-rows: 1

   * - XMCL's supply
     - Most current, tt / ss / ff
     - Falling edge at 10 mV, tt / ss / ff
     - Supply at 2 uA, tt
   * - VDD, as in R5
     - not bounded
     - 2.03 / 2.90 / 2.09 ns
     - 420.1 uW
   * - one 10/2 finger
     - 4.0 / 3.3 / 4.8 uA
     - 3.64 / 3.86 / 4.27 ns
     - 206.4 uW
   * - three 10/2 fingers
     - 12.0 / 10.0 / 14.4 uA
     - 2.47 / 2.78 / 2.50 ns
     - 219.9 uW
   * - two 8/1 fingers (built)
     - 16.0 / 13.8 / 18.4 uA
     - 1.91 / 2.09 / 1.98 ns
     - 226.6 uW
   * - two 10/1 fingers
     - 20.0 / 17.3 / 22.9 uA
     - 1.67 / 2.81 / 1.75 ns
     - 233.3 uW
   * - three 10/1 fingers
     - 29.8 / 25.7 / 34.1 uA
     - 2.05 / 2.93 / 2.09 ns
     - 249.7 uW

The qdelay bench holds INP 100 mV above the lower threshold before its falling
step, where the limiter needs 13.8 to 25.0 uA (ss to ff), so a supply well
below that leaves B far under TG and slows the edge. With the built size B
rests 0.24 V lower there than before (0.31 against 0.55 V at tt), yet in a
scratch run of the qdelay bench it reached TG sooner after the step. The rising
edge did not move.

The drawn trigger places XP14 as one strip of two fingers beside XMRH, with CL
in m2 outside the VSS line, away from B, TG and Q. The cell grew to 18.5 by
51.8 um. In run R6 the fullscale bench reads 226.6 uW at 2 uA and 229.4 uW at
1.99 uA, where the operating point leaves VINT above the window and it returns
at (IFB - Iin)/C, and the row power_full_scale holds both to 250 uW. The main
bench reads 228.6 uW at 1 uA. The quantizer delay fell to 3.11, 3.59 and 3.65
ns (tt, ss, ff, extracted), against 3.17, 4.22 and 3.72 ns in R5. The edge skew
moved from -0.07 to between -0.11 and -0.18 ns, and the INL at ff from 0.049 to
0.051% FS.

Run X4 is ``make crossings`` on the same tree. Every row holds at the four
crossings: the quantizer delay is at most 4.29 ns (ff_1v70_85C, the rising
edge), the hysteresis at code 01 runs from 81.2 to 143.2 mV, the trip ratio is
at most 1.171, the switching PMOS keeps 0.209 V, the hysdac units 0.252 V, the
off device carries at most 3.30% of IH, start-up takes at most 17.98 us and the
carrier runs from 0.682 to 1.455 MHz.

Budget of each bench in CI
--------------------------

Run R3, the release run of this tree, took 13.9 minutes on eight cores and
68.8 CPU-minutes (user time of ``signoff run``). Each bench's cost is the sum of
its run folders, the last file of each against its first, with up to eight
runs at a time:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time
     - Longest run
   * - testmode
     - 33
     - 1,849 s
     - 67 s
   * - inl
     - 3
     - 441 s
     - 164 s
   * - hyst
     - 3
     - 274 s
     - 97 s
   * - zero
     - 1
     - 271 s
     - 271 s
   * - model
     - 3
     - 223 s
     - 80 s
   * - qdelay
     - 3
     - 213 s
     - 71 s
   * - hyschange
     - 3
     - 191 s
     - 72 s
   * - startup
     - 3
     - 182 s
     - 69 s
   * - testfall
     - 3
     - 82 s
     - 30 s
   * - flow
     - 1
     - 82 s
     - 82 s
   * - main
     - 3
     - 58 s
     - 23 s
   * - ratio
     - 90
     - 34 s
     - 1 s
   * - loop, noise, logic
     - 10
     - 10 s
     - 2 s
   * - planted faults (release only)
     - 4
     - 124 s
     -

testmode is still half of the cost. Its steps follow the 16 MHz clock's edges,
and its 33 runs are the 10 mismatch samples that the row asks for at each corner
and the saturated start. No run that a row needs was cut. The over-range bench,
which no row reads, is left out by ``signoff run`` and runs under
``make overrange``. The zero bench is the longest single run, so a two-core
machine spends at least 4.5 minutes on it while other runs share the second
core.
