asdm datasheet
==============

asdm turns a photodiode current of 0 to 2 uA into a pulse train whose duty cycle
is the current over 2 uA. It is a first-order asynchronous sigma-delta
modulator: an integrator on a two-stage Miller OTA holds the photodiode at VCM,
and a self-biased differential Schmitt trigger switches a 2 uA feedback current
into the integrator while its output is high. The carrier frequency follows
Ifb d (1 - d) / (C Vh), so it is highest at mid-scale and falls towards both ends
of the range. A test mode swaps the photodiode for an on-chip half-scale replica,
and a small controller counts carrier cycles over a 16 us gate, so a tester reads
one code and one pass flag.

Figures come from ngspice with the sky130A models. The quantizer (schmitt), its
hysteresis current (hysdac) and the feedback steering (steer) are drawn, and
their extracted netlists with wiring capacitance are simulated in every
whole-circuit bench; the other blocks are schematics with junction areas and
estimated wire loads. The source column of each table says which: E for those
runs (three blocks extracted, the rest schematic), S for schematic blocks only,
M for the loop model, whose parameters come from block runs on the E netlist.
Note that signoff's own table (spec/table.md) labels every row of this
configuration "on the schematic", although its runs include the extracted
netlists.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V, shared by the analog blocks and the controller
   * - PD
     - input
     - photodiode cathode, held at VCM; 0 to 2 uA out of the pin, anode at VSS
   * - IREF
     - input
     - 2 uA reference current into the pin
   * - HYS1, HYS0
     - input
     - hysteresis select, default 01; may change while the loop runs
   * - TEST
     - input
     - 1 selects the replica and runs the controller, 0 clears the controller;
       must be low for 3 running clocks before every rise of TEST. After
       power-up the first gate falls in the loop's start-up, and its code
       fails. Read CODE and PASS from the second gate, at least 707 clocks
       after TEST rises.
   * - CLK
     - input
     - 16 MHz, controller only; may stop while TEST is low, but 3 running
       clocks with TEST low are still needed before TEST rises, and CODE and
       PASS clear only on running clocks
   * - LIM_LO[5:0], LIM_HI[5:0]
     - input
     - inclusive pass window on CODE
   * - OUT
     - output
     - pulse train, duty cycle Iin / Ifb
   * - CODE[5:0], PASS
     - output
     - carrier cycles in a 16 us gate, and LIM_LO <= CODE <= LIM_HI; valid from
       451 clocks after TEST rises (2 to synchronise, 192 to let the loop
       recover, 256 for the gate, 1 to load), and 0 before the first gate ends

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply VDD
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Photocurrent out of PD
     - 0
     -
     - 2
     - uA
   * - Photodiode capacitance at VCM
     - 0.5
     - 2
     - 5
     - pF
   * - Reference current into IREF
     -
     - 2
     -
     - uA
   * - CLK
     -
     - 16
     -
     - MHz
   * - Load on OUT
     -
     - 50
     -
     - fF

The corners are tt_1v80_27C, ss_1v70_m20C (res and cap high) and ff_1v90_85C
(res and cap low). Mismatch runs use the kit's mismatch models with fixed seeds.

Electrical characteristics
--------------------------

Conditions unless stated: code 01, Cpd = 2 pF, 1 uA in, normal mode. Typical is
tt_1v80_27C; minimum and maximum are over the three corners, with the corner in
parentheses. Every figure is from run R6 (``signoff run signoff/asdm.toml
--release``, named in the README) unless the row names another run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Source
   * - Duty-cycle error at 1 uA, abs(duty - Iin/Ifb)
     -
     - 0.068%
     - 0.412% (ss)
     - 1% at tt, 2%
     - E
   * - INL, endpoint fit, seven levels 5% to 95%
     -
     - 0.0097% FS
     - 0.051% FS (ff)
     - 0.2% FS
     - E
   * - Offset, untrimmed
     - -0.004% FS (ff)
     - 0.003% FS
     -
     - reported
     - E
   * - Gain error, untrimmed
     -
     - 0.111%
     - 0.811% (ss)
     - reported
     - E
   * - Carrier at mid-scale
     - 0.737 MHz (ss)
     - 0.968 MHz
     - 1.298 MHz (ff)
     - 0.5 to 2 MHz
     - E
   * - Edge skew, OUT against the ramp kinks of VINT
     - -0.179 ns (ss)
     - -0.126 ns
     - -0.113 ns (ff)
     - 1 ns
     - E
   * - Supply power of the analog blocks and IREF, without the controller and
       CLK
     -
     - 228.6 uW
     -
     - 250 uW at tt
     - E
   * - The same, 1.99 and 2 uA in (fullscale bench)
     -
     - 229.4, 226.6 uW
     -
     - 250 uW at tt
     - E
   * - SNDR, -1 dBFS 1 kHz sine, 10 kHz band
     - 69.6 dB (ff)
     - 72.2 dB
     - 72.9 dB (ss)
     - 50 dB, stretch 56 dB
     - M
   * - Model against transistors, mid-scale carrier
     -
     - 0.43%
     - 0.99% (ff)
     - 10%
     - M against E
   * - Input noise, 1 Hz to 10 kHz, .noise estimate
     - 0.197 nA (ss)
     - 0.217 nA
     - 0.219 nA (ff)
     - 0.3 nA (stretch)
     - S
   * - Hysteresis at code 01
     - 92.2 mV (ff)
     - 112.1 mV
     - 132.4 mV (ss)
     - 80 to 160 mV
     - E
   * - Hysteresis at code 01, 10 mismatch samples a corner, recorded; other
       mismatch draws exceed 160 mV at ss_1v70_m20C
     - 85.8 mV (ff)
     - 102.8 to 121.2 mV
     - 148.9 mV (ss)
     - none
     - E
   * - Hysteresis equation against ngspice, worst code
     -
     - 1.7%
     - 18.9% (ss)
     - 25%
     - S
   * - Quantizer delay at 10 mV, worse edge
     -
     - 3.11 ns
     - 3.65 ns (ff)
     - 5 ns
     - E
   * - Switching-PMOS current at the two trips, larger over smaller, worst code
     -
     - 1.113
     - 1.163 (ss)
     - 1.2
     - S
   * - Loop phase margin, Cpd 0.5 and 5 pF
     - 74.9 deg (ff, 5 pF)
     - 83.0, 80.5 deg
     - 94.4 deg (ss, 0.5 pF)
     - 45 deg
     - S
   * - Start-up, with 2 uA into IREF from the start of the supply ramp: from
       the start of a 10 us ramp, or of a forced dead state, until every
       carrier period is within 10% of the final one, the worse case. A
       reference that comes up with the supply starts the loop later.
     - 17.2 us (ff)
     - 17.7 us
     - 18.3 us (ss)
     - 20 us
     - E
   * - Test-mode duty, 10 mismatch samples a corner
     - 49.91% (ss)
     - 49.92 to 50.08%
     - 50.09% (ss)
     - 49 to 51%
     - E
   * - Test-mode code, 10 mismatch samples a corner
     - 10 (ss)
     - 14 to 17
     - 22 (ff)
     - 8 to 32
     - E
   * - Test-mode code after TEST rises on a saturated loop
     - 11 (ss)
     - 15
     - 22 (ff)
     - 8 to 32
     - E
   * - Replica against IFB/2, 30 samples, mean +/- 3 sigma
     - -0.35% (ss)
     - -0.32 to 0.29%
     - 0.31% (ss)
     - +/- 0.5%
     - S
   * - Resettling after TEST falls, 1.9 uA
     - 0.19 us (ff)
     - 0.26 us
     - 0.34 us (ss)
     - 2 us
     - E
   * - Shortest OUT pulse after a HYS step, 1 uA
     - 338 ns (ff)
     - 455 ns
     - 595 ns (ss)
     - 50 ns
     - E
   * - Longest OUT interval after a HYS step, against the longer settled half-period
     -
     - 1.002
     - 1.009 (ss)
     - 1.25
     - E
   * - First whole OUT interval after a HYS step, against the settled one
     -
     - 0.03%
     - 0.11% (ff)
     - 10%
     - E
   * - Carrier at zero input from the photodiode's leakage, ff_1v90_85C
     -
     -
     - 2.54 kHz
     - at least 1.7 kHz
     - E
   * - Quantizer and hysdac current, inputs at VCM
     - 22.7, 18.9 uA (ss)
     - 44.7, 27.1 uA
     - 69.2, 34.3 uA (ff)
     -
     - S
   * - Lowest X at 4 uA (run O1, first cut)
     - 0.172 V (ss)
     - 0.277 V
     - 0.388 V (ff)
     -
     - S
   * - Recovery from 4 uA at 2 pF (run O1, first cut)
     - 6.9 us (ff)
     - 8.3 us
     - 9.3 us (ss)
     -
     - S

Run O1 is ``signoff sim signoff/asdm.toml overrange`` at the three corners on the
first cut's schematic, outside CI, since no row of the specification uses it. It
was not repeated on the drawn quantizer. At the crossing corners (run X4, design
notes) every row holds, with the quantizer delay at most 4.29 ns (ff_1v70_85C)
and the hysteresis at code 01 from 81.2 mV (ss_1v70_m20C_rclow) to 143.2 mV
(ff_1v90_85C_rchigh).

Hysteresis codes
----------------

.. list-table::
   :header-rows: 1

   * - HYS1 HYS0
     - IH, units
     - Hysteresis, tt / ss / ff
     - Carrier at 1 uA, tt / ss / ff
   * - 00
     - 7
     - 97.6 / 115.6 / 79.5 mV
     - 1.097 / 0.834 / 1.472 MHz
   * - 01 (default)
     - 8
     - 112.1 / 132.4 / 92.2 mV
     - 0.968 / 0.737 / 1.299 MHz
   * - 10
     - 9
     - 126.6 / 148.7 / 104.1 mV
     - 0.865 / 0.660 / 1.165 MHz
   * - 11
     - 10
     - 141.2 / 166.5 / 115.8 mV
     - 0.782 / 0.595 / 1.057 MHz

hysdac gives IH = Iu (7 + HYS0 + 2 HYS1), so code 11 carries 10/7 of code 00's
IH and the carrier follows it. Seven base units are the fewest that keep the
quantizer's two trips within 20% of each other at every code at ss_1v70_m20C;
there the switching PMOS keeps 157 mV of overdrive and the hysdac units 0.22 V
of Vds at code 11 (hyst bench, run R6).

Hysteresis is taken on VINT through the extracted quantizer (hyst bench, run R6,
E); the carriers come from the settled half-periods of the hyschange bench (run
R6, E).

The code may change while the loop runs. Every unit's gate stays on hysdac's
common gate, and a code step only steers the switched units' drains between IH
and VSS, so IH moves to its new value without a transient. The first whole
interval after a step is within 0.2% of the settled one at every corner, and no
stall and no double edge were seen (hyschange bench).

Loop model
----------

model/asdm.py steps VINT from edge to edge: it rises at Iin/C while IFB is off
and falls at (IFB - Iin)/C while it is on, between thresholds Vh apart. After
each threshold the feedback turns over following the quantizer and steer delay
at the ramp's own slope plus the integrator's lag 1/(beta 2 pi GBW), and the
ramp runs on meanwhile. The net switch charge is added once a cycle, the OTA's
finite gain adds (C + Cpd)/A to C, and seeded noise follows the input-referred
spectrum of the .noise run. OUT's edges lag the feedback by the steer-to-OUT
delay. The model bench takes every parameter from block runs on the netlist
that signoff gives at each corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_1v80_27C
     - ss_1v70_m20C
     - ff_1v90_85C
   * - C of cint
     - 4.214 pF
     - 4.737 pF
     - 3.719 pF
   * - Vh, static thresholds
     - 112.7 mV
     - 132.5 mV
     - 92.4 mV
   * - IFB
     - 1.998 uA
     - 1.984 uA
     - 1.999 uA
   * - Net switch charge a cycle
     - -0.052 fC
     - -0.046 fC
     - -0.071 fC
   * - Loop DC gain, unity-gain frequency at 2 pF
     - 73.0 dB, 11.1 MHz
     - 72.9 dB, 11.3 MHz
     - 72.6 dB, 10.9 MHz
   * - Rise delay at 0.1 and 1 uA into 4.2 pF
     - 16.1, 8.4 ns
     - 20.2, 10.4 ns
     - 17.2, 8.9 ns
   * - Fall delay at 0.1 and 1 uA into 4.2 pF
     - 10.5, 6.5 ns
     - 10.3, 7.0 ns
     - 12.3, 7.1 ns
   * - Noise in 1 Hz to 10 kHz, from the spectrum
     - 0.206 nA
     - 0.187 nA
     - 0.208 nA
   * - Mid-scale carrier, model and own transistor run
     - 0.963, 0.967 MHz
     - 0.736, 0.737 MHz
     - 1.286, 1.298 MHz

The delays run from the static thresholds, so they include the time that each
ramp takes to carry VINT past the threshold that it overdrives.

The spectrum is a 20 ms record of OUT averaged over 31.25 ns samples, with a
Kaiser window (beta 20). 20 ms holds exactly 20 periods of the 1 kHz tone, and is
the shortest coherent record in which the tone's main lobe clears that of DC;
the ideal loop (no delay, charge or noise) read 115 dB there in a scratch run of
the model, and tests/test_model.py holds it above 90 dB. SNDR is limited by the noise: the IREF
mirror's flicker noise gives almost all of it. The model's noise term is an
estimate from .noise, because ngspice's devices are silent in a transient run.

The model was also run on the first cut's blocks (run M1, design notes). Its
carrier was within 1.8% (tt) and 1.0% (ff) of that run's transistors.

Test mode
---------

With TEST high, inswap moves the photodiode to PARK and connects the replica
sink IREP, 1 uA from one feedback unit through a cascoded 1:1 NMOS mirror, to X.
The duty cycle is then 50%, and the controller counts OUT's rising edges over
back-to-back 256-clock gates. CODE saturates at 63. PASS is computed from the
same count that is loaded into CODE. The window of 8 to 32 counts holds a carrier
of 0.5 to 2 MHz.

The controller waits 192 clocks after TEST rises before its first gate. A loop
that was saturated by a full-scale photocurrent when TEST rose needs several
microseconds to bring VINT back, and a shorter wait would count too few edges.

A tester applies:

1. VDD, IREF = 2 uA and CLK = 16 MHz, with TEST low for at least 3 clock cycles.
2. LIM_LO = 8 and LIM_HI = 32 (or a narrower window of its own).
3. TEST high. The photodiode may stay lit.
4. After at least 451 clocks (28.2 us), read CODE and PASS. They are refreshed at
   the end of every further 256-clock gate while TEST stays high. After
   power-up the first gate falls in the loop's start-up, and its code fails.
   Read CODE and PASS from the second gate, at least 707 clocks after TEST
   rises.
5. TEST low. The controller clears within 3 clocks, and the loop is back on the
   photodiode within 0.34 us (worst corner, testfall bench).

The testfall figure is taken with TEST falling 50 ns after the OUT edge that
opens the short interval at 1.9 uA. A fall at the start of the long interval
waits up to 5.9 us (tt) for the loop's own next edge on the 0.1 uA ramp, which
is not a recovery and is not counted.

At zero input the photodiode's own leakage drives the loop, about 1 nA at
ff_1v90_85C, and gives a 2.54 kHz carrier (zero bench, run R6). At tt the leakage is near
5 pA, too slow a carrier to simulate, and no figure is given.

Open items
----------

These stand in signoff/pending, each with its best figure:

- The spread of the hysteresis at code 01 over 300 mismatch samples at ss is
  1.51 (108.0 to 163.6 mV, run M3) against the plan's aim of 1.25, and other
  mismatch draws exceed 160 mV at ss_1v70_m20C (2 of those 300). The 10
  fixed-seed samples of run R6 read 1.18 (tt), 1.24 (ss) and 1.13 (ff).
- The hysteresis at code 01 is 92.2 mV at ff against the plan's 95 to 140 mV,
  because code 01 is centred for the mismatch samples at ss; at the crossings
  it runs from 81.2 to 143.2 mV (run X4).
- IH(11)/IH(00) is 10/7 against the plan's aim of 1.5.
- The plan's budgets for hysdac's current (12 uA), power (225 uW) and the
  over-range clamp are missed, all within the specification's rows.

Plots
-----

.. image:: plots/duty_error.png

Duty minus input against input at each corner (inl bench, run R6, E). The slope
is the untrimmed gain error; the endpoint line takes it out and leaves at most
0.051% FS (ff).

.. image:: plots/carrier.png

Carrier against input at each corner (inl bench, run R6, E).

.. image:: plots/hysteresis.png

Hysteresis against code at each corner (hyst bench, run R6, E).

.. image:: plots/model_spectrum.png

Model output spectrum for a -1 dBFS 1 kHz sine at tt_1v80_27C (model bench, run
R6, M).

.. image:: plots/loop_gain.png

Integrator loop gain and phase at each corner and both photodiode
capacitances (loop bench, run R6, S).

.. image:: plots/startup.png

Start-up from a 10 us supply ramp at tt_1v80_27C (startup bench, run R6, E).

.. image:: plots/testmode_code.png

Test-mode code over 10 mismatch samples a corner, with the 8 to 32 window
(testmode bench, run R6, E).

.. image:: plots/main_waveform.png

VINT and OUT at mid-scale, tt_1v80_27C (main bench, run R6, E).

All eight are drawn by ``python3 doc/plots/make_plots.py build/signoff/asdm R6``
from the run folders that the run leaves.

Layout
------

Three blocks are drawn in Magic with the kit's device procedures, one Tcl script
each in layout/, and are clean in Magic's full rules and the kit's KLayout deck
and match their schematics in netgen (run A5 for schmitt, A4 for hysdac and
steer).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Wiring capacitance
     - Own row (runs A5 and A4)
   * - schmitt
     - 18.5 x 51.8 um
     - 77.7 fF (B 4.0 fF, TG 5.4 fF)
     - delay at 10 mV, with hysdac as a schematic: 3.10, 3.60, 3.57 ns (tt, ss, ff), at most 5 ns
   * - hysdac
     - 64.5 x 15.1 um
     - 132.8 fF (IH 6.4 fF)
     - code-weight error against (7 + c)/7 over 30 mismatch samples at each corner: at most 1.32%, at most 5%
   * - steer
     - 16.3 x 7.2 um
     - 34.9 fF
     - net charge into X per cycle: 0.03 to 0.08 fC, at most 0.8 fC

The wiring capacitances of B, TG and IH are from ``signoff extract`` on the drawn
blocks (schmitt after A5, IH in run L1), the totals from A5 and A4.

The quantizer's input inverters are a common-centroid cross-quad with dummies,
the hysteresis pair is mirrored about its IH node, and the limiter ladder's
eight 42 um poly bars stand beside the core and set the cell's height. The PMOS
tail takes its gate from the ladder's top, SH, by a line over the bias column,
so it never runs beside B. XP14, which feeds the lower limiter, stands beside
the bias column, and its drain CL runs down the right edge in m2. The hysdac units and their diode stand in two rows,
each mirrored about its middle with dummies at the ends, and IH runs on a
narrow track between the rows, away from the units' common gate. The steer
switch pair is mirrored about its common node IFB.

.. image:: plots/layout_schmitt.png

.. image:: plots/layout_hysdac.png

.. image:: plots/layout_steer.png

The layout plots are drawn by doc/plots/layout_plots.py from the GDS that
``make layout`` writes.

