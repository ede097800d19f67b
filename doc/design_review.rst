Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second reading added two cases on the test
mode. Each row below is a failing case that held for the plan, the fix taken in
this design, and the bench or test that covers it. Figures name the bench and
corner of the run that made them (``signoff sim signoff/asdm.toml BENCH --corner
CORNER``), all on the schematic.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 30

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - 1
     - The replica current came from a PMOS unit and pushed 1 uA into X, where
       the photodiode it replaces draws current out, so VINT railed and duty,
       code and pass read 0 at every corner.
     - One PMOS unit feeds a cascoded 1:1 NMOS mirror (fbsource XNC1, XNM1-6,
       XNC2, XNR1-6) whose output sinks IREP.
     - ratio with signed currents: IREP is read as drawn from its node, so the
       wrong sign gives about -300%. Run S1: -0.26 to 0.38% (tt), -0.29 to 0.41% (ss), -0.24 to 0.35% (ff), mean +/- 3 sigma of 30 samples. testmode at three corners with
       10 samples: duty 49.97 to 50.11% over all three corners.
   * - 2
     - A pfet_01v8 in the Schmitt trigger is below threshold at ss_1v70_m20C
       with both inputs at VCM, so the latch cannot be overturned.
     - LVT devices throughout the Schmitt trigger, and VCM from a replica of its
       self-biased inverter with input tied to output.
     - hyst, qdelay and startup at ss_1v70_m20C, with the branch currents
       printed by hyst: in run S1 at ss_1v70_m20C the input branches carry 0.11 uA (INP side, idle) and 8.0 uA (INN side), the hysteresis is 86 mV, the delay 6.44 ns and the start-up 14.8 us. The delay misses the 5 ns row at every corner and stays open.
   * - 3
     - Hysteresis from a copy of IREF spreads about 5:1 over the corners
       (380 mV at ss, 40 to 70 mV at ff).
     - hysdac's unit current is gm_rep dV from a half-size replica of the
       Schmitt trigger's inverter pair, with dV across a poly resistor.
     - hyst at every corner, all four codes printed: run S1 gives 128.7 mV (tt), 86.1 mV (ss) and 85.1 mV (ff) at code 01.
   * - 4
     - Eq. 16 of the quantizer's paper overstates the hysteresis by 20% to
       several times at the IH/ID ratios used here.
     - The hand figure is the unexpanded square law of Eq. 9 and Eq. 10, with
       b0, IH and ID read from the same operating point; Eq. 16 is printed
       beside it.
     - hyst at every corner and code (eq_err_pct), and tests/test_hysteresis.py
       (0.343 b0 of hysteresis at IH/ID = 1): run S1 gives 51.2% (tt), 21.6% (ss) and 137% (ff) at code 00 against 25%, so the row stays open; Eq. 16 gives 112, 95 and 110 mV against 60, 59 and 40 mV simulated at code 00.
   * - 5
     - The INL budget was set at 1 MHz, while the carrier reaches 1.7 MHz at
       ff_1v90_85C with low cap, high Ifb and low hysteresis.
     - Skew and switch charge are budgeted at 1.7 MHz (0.6 ns and 0.8 fC).
       The steering switches overlap symmetrically, so the current's switching
       instant sits mid-crossing on both edges, and outbuf matches steer's input
       load.
     - inl and main at ff_1v90_85C, with fc_mhz and skew_ns beside inl_pct:
       run S1 at ff_1v90_85C gives 0.0076% FS with the carrier at 1.377 MHz and skew -0.048 ns; the switch charge is not measured apart.
   * - 6
     - The testmode bench never reset the controller, so every register stayed
       X in Icarus, and pass compared the previous gate's code.
     - TEST low for three running clocks is the reset and a pin rule, the bench
       holds TEST low for 1 us, and pass is computed from the count being
       loaded.
     - testmode at three corners with 10 samples (code and pass after the
       first gate): run S1 gives codes 10 to 31 and pass 1 in all 30 samples.

Moderate
--------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 30

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - 7
     - Whole-circuit benches measured before the loop had settled.
     - Benches other than startup start from .ic near the operating point and
       measure only after three successive periods agree within 0.5%
       (model/measure.py, settled_start); inl runs nine periods of the
       slowest allowed carrier at each level.
     - tests/test_measure.py (a record that never settles gives no figure),
       main and inl.
   * - 8
     - A device-current probe for the skew fails once steer is extracted.
     - The switching instants are the kinks in VINT's slope, from line fits of
       the ramps on either side, against OUT at VDD/2 (model/measure.py,
       edge_skew).
     - tests/test_measure.py (2 ns and 5 ns delays in both orders give +3 ns
       and -3 ns). The planted fault slow_outbuf_pulldown (outbuf's first
       pull-down drawn 8 um long) moved skew_ns from -0.22 to +1.91 ns and the
       duty cycle by -0.16%, skew times carrier, at tt in a main run before the
       Schmitt trigger's last change, and run S1's faults check sees edge_skew
       fail under it. The comparison with the extracted steer waits for its
       layout (listed in signoff/pending).
   * - 9
     - Over-range drove X below ground, and recovery missed 10 us.
     - An LVT NMOS clamp in inswap from VDD to X with its gate at VCL (VCM
       through a poly resistor) holds X about one LVT threshold below VCM.
     - overrange at 0.5, 2 and 5 pF: run O1 (see the datasheet). X stays above ground, but falls further than VCM - 0.4 V, which stays open in signoff/pending.
   * - 10
     - The loop bench had no DC operating point.
     - A bench-only resistor across cint, Q held low, Iin = 0, and a check that
       X and VINT sit within 10 mV of VCM before the Tian probe is read. The
       resistor is 1 MOhm, not 1 GOhm, because the photodiode's own leakage
       through 1 GOhm moved VINT by 11 mV at tt and railed it at ff.
     - loop at three corners and two photodiode capacitances: run S1 gives 84.1 and 79.1 deg (tt), 90.8 and 89.5 deg (ss), 77.9 and 74.3 deg (ff) at 0.5 and 5 pF.
   * - 11
     - The IREF mirror chain's flicker noise was left out of the noise budget.
     - 20/20 um NMOS in the IREF mirror and 960 um2 PMOS unit stacks.
     - noise with each chain device's contribution printed: run S1 gives 0.218 nA (tt) and 0.199 nA (ss), of which the IREF mirror gives 0.212 and 0.190 nA.
   * - 12
     - The model's loop delay left out the integrator's lag.
     - Not built yet: the model is listed in signoff/pending. The loop bench
       prints the unity-gain frequency it will take.
     - loop prints ugf_mhz.

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 30

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - 13
     - The dead-state start case repeated the ramp case.
     - startup steps VDD (uic) with the Schmitt trigger's tail-gate net forced
       to each rail by .ic.
     - startup (start_low_us, start_high_us): run S1 at ss_1v70_m20C reads the tail-gate net at 0.90 V and 1.50 V 1 ns after the forced starts at 0 V and 1.7 V, so the two states do differ, and both reach a steady carrier by 13.9 us. The supply step couples the net most of the way to mid-rail within that nanosecond.
   * - 14
     - QB cannot come from the Schmitt trigger's self-bias side.
     - The Schmitt trigger outputs Q only. steer builds both switch gates from
       Q with cross-coupled NORs, so the gates overlap low and IFB is never
       interrupted.
     - main skew_ns.
   * - 15
     - The MIM model ignores mult, its corners are +/-12%, and the widest legal
       pfet is 20 um long.
     - cint is four separate MIM instances, and the unit stacks are series
       instances of L = 20 um devices.
     - main fc_mhz at ss_1v70_m20C and ff_1v90_85C.

Test mode
---------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 30

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - 16
     - With the loop saturated at 2 uA when TEST rises, the replica needs
       several microseconds to pull VINT back, and a 32-clock wait let the
       first gate count too few edges.
     - The controller waits 192 clocks before its first gate, and code and
       pass are valid from 451 clocks after TEST rises.
     - testmode from a saturated start (rows testmode_recovery_code and
       testmode_recovery_pass) at three corners: run S1 gives codes 13 (tt), 18 (ss) and 23 (ff), pass 1 at each.
   * - 17
     - With CLK stopped, TEST low never reached the synchroniser, so an old
       gate could finish after TEST rose again and give a false pass.
     - TEST must be low for three running clocks before every rise of TEST,
       not only after power-up (pin table).
     - tests/cases/ctrl_cosim.sp, the stopped-clock case.
