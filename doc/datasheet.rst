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
parentheses. Every figure is from run S3 (``signoff run signoff/asdm.toml``,
named in the README) unless the row names another run.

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
     - 0.059%
     - 0.374% (ss)
     - 1% at tt, 2%
     - E
   * - INL, endpoint fit, seven levels 5% to 95%
     -
     - 0.0074% FS
     - 0.0084% FS (ff)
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
     - 0.099%
     - 0.733% (ss)
     - reported
     - E
   * - Carrier at mid-scale
     - 0.733 MHz (ss)
     - 0.869 MHz
     - 1.221 MHz (ff)
     - 0.5 to 2 MHz
     - E
   * - Carrier at 5% and 95% of full scale
     - 0.121 MHz (ss, 95%)
     - 0.166, 0.162 MHz
     - 0.236 MHz (ff, 5%)
     -
     - E
   * - Edge skew, OUT against the ramp kinks of VINT
     - -0.070 ns (tt)
     - -0.070 ns
     - -0.047 ns (ff)
     - 1 ns
     - E
   * - Supply power, VDD and IREF
     - 161.3 uW (ss)
     - 230.9 uW
     - 313.9 uW (ff)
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
     - 0.29%
     - 0.84% (ff)
     - 10%
     - M against E
   * - Input noise, 1 Hz to 10 kHz, .noise estimate
     - 0.199 nA (ss)
     - 0.218 nA
     - 0.220 nA (ff)
     - 0.3 nA (stretch)
     - S
   * - Hysteresis at code 01
     - 98.3 mV (ff)
     - 125.6 mV
     - 132.9 mV (ss)
     - 80 to 160 mV
     - E
   * - Quantizer delay at 10 mV, worse edge
     -
     - 3.31 ns
     - 4.25 ns (ss)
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
     - 50.11% (ss)
     - 49 to 51%
     - E
   * - Test-mode code, 10 mismatch samples a corner
     - 11 (ss)
     - 13 to 16
     - 22 (ff)
     - 8 to 32
     - E
   * - Test-mode code after TEST rises on a saturated loop
     - 12 (ss)
     - 14
     - 20 (ff)
     - 8 to 32
     - E
   * - Replica against IFB/2, 30 samples, mean +/- 3 sigma
     - -0.29% (ss)
     - -0.26 to 0.38%
     - 0.41% (ss)
     - +/- 0.5%
     - S
   * - Resettling after TEST falls, 1.9 uA
     - 0.20 us (ff)
     - 0.29 us
     - 0.34 us (ss)
     - 2 us
     - E
   * - Shortest OUT pulse after a HYS step, 1 uA
     - 131 ns (ff)
     - 174 ns
     - 209 ns (ss)
     - 50 ns
     - E
   * - Longest OUT interval after a HYS step, against the longer settled half-period
     -
     - 1.001
     - 1.007 (ss)
     - 1.25
     - E
   * - Carrier at zero input from the photodiode's leakage, ff_1v90_85C
     -
     -
     - 2.42 kHz (leakage 0.97 nA)
     - at least 1.7 kHz
     - E
   * - Quantizer and hysdac current, inputs at VCM
     - 19.2, 17.5 uA (ss)
     - 36.6, 27.3 uA
     - 56.2, 36.6 uA (ff)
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
was not repeated on the drawn quantizer. At the crossing corners (run X1, design
notes) every row holds except the off device of the hysteresis pair at
ff_1v70_85C.

Hysteresis codes
----------------

.. list-table::
   :header-rows: 1

   * - HYS1 HYS0
     - tt_1v80_27C
     - ss_1v70_m20C
     - ff_1v90_85C
     - Settled half-period at 1 uA, tt
   * - 00
     - 58.4 mV
     - 61.6 mV
     - 46.0 mV
     - 0.29 us
   * - 01 (default)
     - 125.6 mV
     - 132.9 mV
     - 98.3 mV
     - 0.58 us
   * - 10
     - 190.7 mV
     - 208.9 mV
     - 142.7 mV
     - 0.85 us
   * - 11
     - 247.5 mV
     - 257.4 mV
     - 174.6 mV
     - 1.09 us

Hysteresis is taken on VINT through the extracted quantizer (hyst bench, E);
the half-periods come from the hyschange bench. The carrier scales roughly as
the inverse of the hysteresis, so code 00 nearly doubles it and code 11 halves
it. The ladder expands with the code, because IH grows with each unit while the
limiters bound B at the same 0.4 V from TG.

The code may change while the loop runs. A step down leaves at most one
interval of the old length. A step up connects units whose gates were parked at
VDD, which briefly removes IH, so the quantizer decides early once, after 0.6 of
the settled half-period at code 00. No stall and no double edge were seen
(hyschange bench, at every corner).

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
     - 126.6 mV
     - 133.6 mV
     - 98.4 mV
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
     - 16.6, 8.8 ns
     - 20.5, 10.6 ns
     - 20.0, 10.1 ns
   * - Fall delay at 0.1 and 1 uA into 4.2 pF
     - 7.1, 5.6 ns
     - 4.2, 5.5 ns
     - 12.7, 7.5 ns
   * - Noise in 1 Hz to 10 kHz, from the spectrum
     - 0.207 nA
     - 0.189 nA
     - 0.209 nA
   * - Mid-scale carrier, model and own transistor run
     - 0.866, 0.869 MHz
     - 0.733, 0.733 MHz
     - 1.211, 1.221 MHz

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
   photodiode within 0.34 us (worst corner, testfall bench).

The testfall figure is taken with TEST falling 50 ns after the OUT edge that
opens the short interval at 1.9 uA. A fall at the start of the long interval
waits up to 5.9 us (tt) for the loop's own next edge on the 0.1 uA ramp, which
is not a recovery and is not counted.

At zero input the photodiode's own leakage drives the loop: 0.97 nA at
ff_1v90_85C gives a 2.42 kHz carrier (zero bench). At tt the leakage is near
5 pA, too slow a carrier to simulate, and no figure is given.

Open items
----------

These stand in signoff/pending, each with its best figure:

- The hysteresis equation (the specification's 25%) is met at no corner: 31.1%
  at tt, 83.7% at ff and not given at ss, where the INN inverter's PMOS is off
  with Q high at codes 10 and 11 (schematic operating points).
- The plan's budgets for the quantizer (3.5 ns, 95 to 140 mV), hysdac's current
  (12 uA), power (225 uW), unit saturation at ss and the over-range clamp are
  missed, all within the specification's rows.
- The off device of the hysteresis pair carries 5.37% of IH at the crossing
  ff_1v70_85C, against the project's 5%.
- The early edge after a step up of the code, described above.

Plots
-----

.. image:: plots/duty_error.png

Duty minus input against input at each corner (inl bench, run S3, E). The slope
is the untrimmed gain error; the endpoint line takes it out and leaves at most
0.0084% FS.

.. image:: plots/carrier.png

Carrier against input at each corner (inl bench, run S3, E).

.. image:: plots/hysteresis.png

Hysteresis against code at each corner (hyst bench, run S3, E).

.. image:: plots/model_spectrum.png

Model output spectrum for a -1 dBFS 1 kHz sine at tt_1v80_27C (model bench, run
S3, M).

.. image:: plots/loop_gain.png

Integrator loop gain and phase at each corner and both photodiode
capacitances (loop bench, run S3, S).

.. image:: plots/startup.png

Start-up from a 10 us supply ramp at tt_1v80_27C (startup bench, run S3, E).

.. image:: plots/testmode_code.png

Test-mode code over 10 mismatch samples a corner, with the 8 to 32 window
(testmode bench, run S3, E).

.. image:: plots/main_waveform.png

VINT and OUT at mid-scale, tt_1v80_27C (main bench, run S3, E).

All eight are drawn by ``python3 doc/plots/make_plots.py build/signoff/asdm S3``
from the run folders that the run leaves.

Layout
------

Three blocks are drawn in Magic with the kit's device procedures, one Tcl script
each in layout/, and are clean in Magic's full rules and the kit's KLayout deck
and match their schematics in netgen (run A2).

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Wiring capacitance
     - Own row (run A2)
   * - schmitt
     - 16.4 x 38.6 um
     - 62.7 fF (B 4.1 fF, TG 5.8 fF)
     - delay at 10 mV, with hysdac as a schematic: 3.30, 4.32, 3.97 ns (tt, ss, ff), at most 5 ns
   * - hysdac
     - 66.3 x 11.6 um
     - 110.3 fF
     - code-weight error over 30 mismatch samples at each corner: at most 3.49%, at most 5%
   * - steer
     - 16.3 x 7.2 um
     - 34.9 fF
     - net charge into X per cycle: 0.03 to 0.08 fC, at most 0.8 fC

The quantizer's input inverters are a common-centroid cross-quad with dummies,
the hysteresis pair is mirrored about its IH node, and the limiter ladder's
eight poly bars stand beside the core. The hysdac units and their diode are
interdigitated in a common-centroid row with dummies at both ends. The steer
switch pair is mirrored about its common node IFB.

.. image:: plots/layout_schmitt.png

.. image:: plots/layout_hysdac.png

.. image:: plots/layout_steer.png

The layout plots are drawn by doc/plots/layout_plots.py from the GDS that
``make layout`` writes.

