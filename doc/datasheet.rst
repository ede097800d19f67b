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
       must be low for 3 running clocks before every rise of TEST
   * - CLK
     - input
     - 16 MHz, controller only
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
parentheses. Every figure is from run R3 (``signoff run signoff/asdm.toml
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
     - 0.057%
     - 0.373% (ss)
     - 1% at tt, 2%
     - E
   * - INL, endpoint fit, seven levels 5% to 95%
     -
     - 0.0095% FS
     - 0.0133% FS (ff)
     - 0.2% FS
     - E
   * - Offset, untrimmed
     -
     - 0.002% FS
     - 0.051% FS (ff)
     - reported
     - E
   * - Gain error, untrimmed
     -
     - 0.096%
     - 0.733% (ss)
     - reported
     - E
   * - Carrier at mid-scale
     - 0.707 MHz (ss)
     - 0.853 MHz
     - 1.203 MHz (ff)
     - 0.5 to 2 MHz
     - E
   * - Carrier at 5% and 95% of full scale
     - 0.116 MHz (ss, 95%)
     - 0.163, 0.159 MHz
     - 0.233 MHz (ff, 5%)
     -
     - E
   * - Edge skew, OUT against the ramp kinks of VINT
     - -0.070 ns (tt)
     - -0.070 ns
     - -0.050 ns (ff)
     - 1 ns
     - E
   * - Supply power, VDD and IREF
     - 163.9 uW (ss)
     - 235.0 uW
     - 319.5 uW (ff)
     - 250 uW at tt
     - E
   * - SNDR, -1 dBFS 1 kHz sine, 10 kHz band
     - 70.0 dB (ff)
     - 72.1 dB
     - 72.3 dB (ss)
     - 50 dB, stretch 56 dB
     - M
   * - Model against transistors, mid-scale carrier
     -
     - 0.31%
     - 0.89% (ff)
     - 10%
     - M against E
   * - Input noise, 1 Hz to 10 kHz, .noise estimate
     - 0.199 nA (ss)
     - 0.218 nA
     - 0.220 nA (ff)
     - 0.3 nA (stretch)
     - S
   * - Hysteresis at code 01
     - 99.1 mV (ff)
     - 128.1 mV
     - 138.8 mV (ss)
     - 80 to 160 mV
     - E
   * - Quantizer delay at 10 mV, worse edge
     -
     - 3.33 ns
     - 4.10 ns (ff)
     - 5 ns
     - E
   * - Loop phase margin, Cpd 0.5 and 5 pF
     - 74.3 deg (ff, 5 pF)
     - 84.2, 79.1 deg
     - 90.9 deg (ss, 0.5 pF)
     - 45 deg
     - S
   * - Loop unity-gain frequency, Cpd 0.5 and 5 pF
     - 7.11 MHz (ff, 5 pF)
     - 15.9, 7.47 MHz
     - 15.9 MHz (tt, 0.5 pF)
     -
     - S
   * - Start-up, worse of supply ramp and forced dead state
     - 13.5 us (ff)
     - 14.1 us
     - 14.5 us (ss)
     - 20 us
     - E
   * - Test-mode duty, 10 mismatch samples a corner
     - 49.98% (ss)
     - 49.99 to 50.09%
     - 50.10% (ss)
     - 49 to 51%
     - E
   * - Test-mode code, 10 mismatch samples a corner
     - 10 (ss)
     - 13 to 18
     - 23 (ff)
     - 8 to 32
     - E
   * - Test-mode code after TEST rises on a saturated loop
     - 12 (ss)
     - 14
     - 19 (ff)
     - 8 to 32
     - E
   * - Replica against IFB/2, 30 samples, mean +/- 3 sigma
     - -0.29% (ss)
     - -0.26 to 0.38%
     - 0.41% (ss)
     - +/- 0.5%
     - S
   * - Resettling after TEST falls, 1.9 uA
     - 0.21 us (ff)
     - 0.30 us
     - 0.36 us (ss)
     - 2 us
     - E
   * - Shortest OUT pulse after a HYS step, 1 uA
     - 390 ns (ff)
     - 546 ns
     - 648 ns (ss)
     - 50 ns
     - E
   * - Longest OUT interval after a HYS step, against the longer settled half-period
     -
     - 1.002
     - 1.008 (ss)
     - 1.25
     - E
   * - First whole OUT interval after a HYS step, against the settled one
     -
     - 0.05%
     - 0.09% (ss)
     - 10%
     - E
   * - Carrier at zero input from the photodiode's leakage, ff_1v90_85C
     -
     -
     - 2.35 kHz (leakage 0.97 nA)
     - at least 1.7 kHz
     - E
   * - Quantizer and hysdac current, inputs at VCM
     - 18.3, 18.9 uA (ss)
     - 36.5, 29.6 uA
     - 56.5, 39.7 uA (ff)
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
was not repeated on the drawn quantizer. At the crossing corners (run X2, design
notes) every row holds, and the quantizer delay is closest to its limit at
ff_1v70_85C (4.93 ns against 5 ns).

Hysteresis codes
----------------

.. list-table::
   :header-rows: 1

   * - HYS1 HYS0
     - IH, units
     - tt_1v80_27C
     - ss_1v70_m20C
     - ff_1v90_85C
     - Settled half-period at 1 uA, tt
   * - 00
     - 15
     - 118.9 mV
     - 127.7 mV
     - 92.8 mV
     - 0.55 us
   * - 01 (default)
     - 16
     - 128.1 mV
     - 138.8 mV
     - 99.1 mV
     - 0.59 us
   * - 10
     - 17
     - 137.4 mV
     - 151.3 mV
     - 106.5 mV
     - 0.63 us
   * - 11
     - 18
     - 147.1 mV
     - 164.5 mV
     - 112.3 mV
     - 0.67 us

hysdac gives IH = Iu (15 + HYS0 + 2 HYS1), so each code step changes IH by
about 6% of the default and the carrier by about as much. The fixed base of 15
units keeps the top code near the default, because at ss_1v70_m20C a larger IH
with Q high would lift the trigger's tail gate until the INN inverter's PMOS
turned off. At code 11 there that PMOS keeps 10 mV of overdrive and the units
0.21 V of Vds (hyst bench, run R3).

Hysteresis is taken on VINT through the extracted quantizer (hyst bench, run R3,
E); the half-periods come from the hyschange bench (run R3, E).

The code may change while the loop runs. Every unit's gate stays on hysdac's
common gate, and a code step only steers the switched units' drains between IH
and VSS, so IH moves to its new value without a transient. The first whole
interval after a step is within 0.1% of the settled one at every corner, and no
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
     - 129.6 mV
     - 139.8 mV
     - 100.3 mV
   * - IFB
     - 1.998 uA
     - 1.985 uA
     - 1.999 uA
   * - Net switch charge a cycle
     - -0.053 fC
     - -0.046 fC
     - -0.072 fC
   * - Loop DC gain, unity-gain frequency at 2 pF
     - 73.2 dB, 11.1 MHz
     - 73.2 dB, 11.3 MHz
     - 72.8 dB, 10.8 MHz
   * - Rise delay at 0.1 and 1 uA into 4.2 pF
     - 15.6, 8.5 ns
     - 17.9, 9.7 ns
     - 19.9, 10.2 ns
   * - Fall delay at 0.1 and 1 uA into 4.2 pF
     - 4.3, 4.5 ns
     - -5.3, 1.8 ns
     - 12.2, 7.3 ns
   * - Noise in 1 Hz to 10 kHz, from the spectrum
     - 0.207 nA
     - 0.189 nA
     - 0.209 nA
   * - Mid-scale carrier, model and own transistor run
     - 0.850, 0.853 MHz
     - 0.707, 0.708 MHz
     - 1.192, 1.203 MHz

The delays run from the static thresholds. At ss the slowest ramp pulls the
lower threshold 0.13 mV ahead of its static value, so that fall delay is
negative, and the model takes it as it is.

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
   the end of every further 256-clock gate while TEST stays high.
5. TEST low. The controller clears within 3 clocks, and the loop is back on the
   photodiode within 0.36 us (worst corner, testfall bench).

The testfall figure is taken with TEST falling 50 ns after the OUT edge that
opens the short interval at 1.9 uA. A fall at the start of the long interval
waits up to 5.9 us (tt) for the loop's own next edge on the 0.1 uA ramp, which
is not a recovery and is not counted.

At zero input the photodiode's own leakage drives the loop: 0.97 nA at
ff_1v90_85C gives a 2.35 kHz carrier (zero bench). At tt the leakage is near
5 pA, too slow a carrier to simulate, and no figure is given.

Open items
----------

These stand in signoff/pending, each with its best figure:

- The hysteresis equation (the specification's 25%) is met at tt (3.2%) and ff
  (12.0%) but not at ss (34.6%, code 11), where the INN inverter's PMOS with Q
  high runs near its threshold (schematic operating points, run R3).
- The plan's budgets for the quantizer (3.5 ns, 95 to 140 mV), hysdac's current
  (12 uA), power (225 uW) and the over-range clamp are missed, all within the
  specification's rows.
- At the crossings (run X2) the quantizer delay is 4.93 ns at ff_1v70_85C and
  the hysteresis at code 01 is 88.5 mV at ss_1v70_m20C_rclow and 143.2 mV at
  ff_1v90_85C_rchigh, against the plan's 4.5 ns and 95 to 140 mV.

Plots
-----

.. image:: plots/duty_error.png

Duty minus input against input at each corner (inl bench, run R3, E). The slope
is the untrimmed gain error; the endpoint line takes it out and leaves at most
0.0133% FS.

.. image:: plots/carrier.png

Carrier against input at each corner (inl bench, run R3, E).

.. image:: plots/hysteresis.png

Hysteresis against code at each corner (hyst bench, run R3, E).

.. image:: plots/model_spectrum.png

Model output spectrum for a -1 dBFS 1 kHz sine at tt_1v80_27C (model bench, run
R3, M).

.. image:: plots/loop_gain.png

Integrator loop gain and phase at each corner and both photodiode
capacitances (loop bench, run R3, S).

.. image:: plots/startup.png

Start-up from a 10 us supply ramp at tt_1v80_27C (startup bench, run R3, E).

.. image:: plots/testmode_code.png

Test-mode code over 10 mismatch samples a corner, with the 8 to 32 window
(testmode bench, run R3, E).

.. image:: plots/main_waveform.png

VINT and OUT at mid-scale, tt_1v80_27C (main bench, run R3, E).

All eight are drawn by ``python3 doc/plots/make_plots.py build/signoff/asdm R3``
from the run folders that the run leaves.

Layout
------

Three blocks are drawn in Magic with the kit's device procedures, one Tcl script
each in layout/, and are clean in Magic's full rules and the kit's KLayout deck
and match their schematics in netgen (run A3).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Wiring capacitance
     - Own row (run A3)
   * - schmitt
     - 16.4 x 38.6 um
     - 62.7 fF (B 4.1 fF, TG 5.8 fF)
     - delay at 10 mV, with hysdac as a schematic: 3.30, 3.92, 4.03 ns (tt, ss, ff), at most 5 ns
   * - hysdac
     - 64.0 x 14.7 um
     - 147.4 fF (IH 9.3 fF)
     - code-weight error against (15 + c)/15 over 30 mismatch samples at each corner: at most 0.79%, at most 5%
   * - steer
     - 16.3 x 7.2 um
     - 34.9 fF
     - net charge into X per cycle: 0.03 to 0.08 fC, at most 0.8 fC

The quantizer's input inverters are a common-centroid cross-quad with dummies,
the hysteresis pair is mirrored about its IH node, and the limiter ladder's
eight poly bars stand beside the core. The hysdac units and their diode stand in
two rows, each mirrored about its middle with a dummy at each end, and IH runs on
a narrow track between the rows, away from the units' common gate. The steer
switch pair is mirrored about its common node IFB.

.. image:: plots/layout_schmitt.png

.. image:: plots/layout_hysdac.png

.. image:: plots/layout_steer.png

The layout plots are drawn by doc/plots/layout_plots.py from the GDS that
``make layout`` writes.

