asdm datasheet
==============

asdm turns a photodiode current of 0 to 2 uA into a pulse train whose duty cycle
is the current over 2 uA. It is a first-order asynchronous sigma-delta
modulator: an integrator on a two-stage Miller OTA holds the photodiode at VCM,
and a self-biased differential Schmitt trigger switches a 2 uA feedback current
into the integrator while its output is high. The carrier frequency follows
Ifb d (1 - d) / (C Vh), so it is highest at mid-scale and falls towards both ends
of the range.

Figures come from ngspice with the sky130A models. The quantizer (schmitt), its
hysteresis current (hysdac) and the feedback steering (steer) are drawn, and
their extracted netlists with wiring capacitance are simulated; the other blocks
are schematics with junction areas and estimated wire loads.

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
     - hysteresis select, static, default 01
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

Characteristics
---------------

Figures are from run S2 (the whole sign-off run named in the README) unless a
row names another run. Conditions: code 01, Cpd = 2 pF, 1 uA in, normal mode.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_1v80_27C
     - ss_1v70_m20C
     - ff_1v90_85C
     - Limit
   * - Duty cycle at 1 uA
     - 50.059%
     - 50.374%
     - 50.089%
     - 50 +/- 1% at tt, +/- 2%
   * - INL, endpoint fit, 5% to 95%
     - 0.0074% FS
     - 0.0056% FS
     - 0.0084% FS
     - 0.2% FS
   * - Offset, untrimmed
     - 0.002% FS
     - 0.002% FS
     - 0.051% FS
     - reported
   * - Gain error, untrimmed
     - 0.099%
     - 0.733%
     - 0.059%
     - reported
   * - Carrier at mid-scale
     - 0.869 MHz
     - 0.733 MHz
     - 1.221 MHz
     - 0.5 to 2 MHz
   * - Carrier at 5% and 95%
     - 0.166, 0.162 MHz
     - 0.141, 0.121 MHz
     - 0.236, 0.228 MHz
     -
   * - Edge skew
     - -0.070 ns
     - -0.068 ns
     - -0.047 ns
     - 1 ns
   * - Supply power (VDD and IREF)
     - 230.9 uW
     - 161.3 uW
     - 313.9 uW
     - 250 uW at tt
   * - Hysteresis, codes 00, 01, 10, 11
     - 58, 126, 191, 248 mV
     - 62, 133, 209, 257 mV
     - 46, 98, 143, 175 mV
     - 80 to 160 mV at 01
   * - Quantizer delay at 10 mV, rise and fall
     - 3.31, 2.86 ns
     - 4.25, 3.81 ns
     - 4.08, 3.37 ns
     - 5 ns
   * - VCM (run S1)
     - 0.864 V
     - 0.793 V
     - 0.938 V
     -
   * - Quantizer and hysdac current, inputs at VCM
     - 36.6, 27.3 uA
     - 19.2, 17.5 uA
     - 56.2, 36.6 uA
     -
   * - Loop phase margin, Cpd 0.5 pF and 5 pF
     - 84.2, 79.1 deg
     - 90.9, 89.5 deg
     - 78.0, 74.3 deg
     - 45 deg
   * - Input noise, 1 Hz to 10 kHz (.noise estimate)
     - 0.218 nA rms
     - 0.199 nA rms
     - 0.220 nA rms
     - 0.3 nA (stretch)
   * - Start-up, worse of ramp and forced dead state
     - 14.1 us
     - 14.5 us
     - 13.5 us
     - 20 us
   * - Test-mode duty, 10 mismatch samples
     - 49.99 to 50.09%
     - 49.98 to 50.11%
     - 50.00 to 50.09%
     - 49 to 51%
   * - Test-mode code, 10 mismatch samples
     - 13 to 16
     - 11 to 14
     - 19 to 22
     - 8 to 32
   * - Replica ratio, 30 samples, mean +/- 3 sigma
     - -0.26 to 0.38%
     - -0.29 to 0.41%
     - -0.24 to 0.35%
     - +/- 0.5%
   * - Lowest X at 4 uA (run O1)
     - 0.277 V (VCM - 0.59 V)
     - 0.172 V (VCM - 0.62 V)
     - 0.388 V (VCM - 0.55 V)
     -
   * - Recovery from 4 uA at 2 pF (run O1)
     - 8.3 us
     - 9.3 us
     - 6.9 us
     -

Run O1 is ``signoff sim signoff/asdm.toml overrange`` at the three corners on the
first cut's schematic, outside CI, since no row of the specification uses it. It
was not repeated on the drawn quantizer.

The hysteresis ladder expands with the code, because IH grows with each unit
while the limiters bound B at the same 0.4 V from TG. The quantizer's current
grows while its input is far from a threshold, since a limiter then holds B
against the input inverter (77 uA at tt with INP 0.3 V above VCM, run F1).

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

Plots
-----

.. image:: plots/main_waveform.png

VINT and OUT at mid-scale, tt_1v80_27C, main bench of run S2.

.. image:: plots/duty_error.png

Duty-cycle error against input level, tt_1v80_27C, inl bench of run S2; the endpoint line takes out the slope, which leaves 0.0074% FS.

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

