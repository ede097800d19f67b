Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and a second reading added two cases on the test
mode. The first whole run was then read again, with a revised plan of the
quantizer, and those cases are numbered 16 to 26 below. Each row is a failing
case that held for the plan, the fix taken in this design, and the bench or test
that covers it. Figures name the run that made them (the README names the runs).
Run S1 was all schematic. Run S2 simulates steer, hysdac and schmitt from their
extracted layouts and the other blocks as schematics.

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
       wrong sign gives about -300%. Run S2: -0.26 to 0.38% (tt), -0.29 to 0.41%
       (ss), -0.24 to 0.35% (ff), mean +/- 3 sigma of 30 samples. testmode at
       three corners with 10 samples: duty 49.98 to 50.11% over all three
       corners in run S2.
   * - 2
     - A pfet_01v8 in the Schmitt trigger is below threshold at ss_1v70_m20C
       with both inputs at VCM, so the latch cannot be overturned.
     - LVT devices throughout the Schmitt trigger, and VCM from a replica of its
       self-biased inverter with input tied to output.
     - hyst, qdelay and startup at ss_1v70_m20C, with the branch currents
       printed by hyst: in run S2 at ss_1v70_m20C the input branch carries 6.8 uA
       with Q low, the hysteresis is 132.9 mV, the delay of the extracted
       quantizer 4.25 ns and the start-up 14.5 us.
   * - 3
     - Hysteresis from a copy of IREF spreads about 5:1 over the corners
       (380 mV at ss, 40 to 70 mV at ff).
     - hysdac's unit current is gm_rep dV from a scaled replica of the
       Schmitt trigger's inverter pair, with dV across a poly string.
     - hyst at every corner, all four codes printed: run S2 gives 125.6 mV
       (tt), 132.9 mV (ss) and 98.3 mV (ff) at code 01 on the extracted
       quantizer and hysdac.
   * - 4
     - Eq. 16 of the quantizer's paper overstates the hysteresis by 20% to
       several times at the IH/ID ratios used here.
     - The hand figure is the unexpanded square law of Eq. 9 and Eq. 10, with
       b0, IH and ID read from the same operating point; Eq. 16 is printed
       beside it.
     - hyst at every corner and code (eq_err_pct), and tests/test_hysteresis.py:
       run S2 gives 31.1% (tt, code 11) and 83.7% (ff, code 00) against 25%,
       and no figure at ss, so the row stays open (signoff/pending); Eq. 16
       gives 211 and 229 mV against 125.6 and 98.3 mV simulated at code 01.
   * - 5
     - The INL budget was set at 1 MHz, while the carrier reaches 1.7 MHz at
       ff_1v90_85C with low cap, high Ifb and low hysteresis.
     - Skew and switch charge are budgeted at 1.7 MHz (0.6 ns and 0.8 fC).
       The steering switches overlap symmetrically, so the current's switching
       instant sits mid-crossing on both edges, and outbuf matches steer's input
       load.
     - inl and main at ff_1v90_85C, with fc_mhz and skew_ns beside inl_pct:
       run S2 at ff_1v90_85C gives 0.0084% FS with the carrier at 1.221 MHz
       and skew -0.047 ns. steer's own row holds the net charge into X per
       cycle at 0.03 to 0.08 fC over the corners (run A2).
   * - 6
     - The testmode bench never reset the controller, so every register stayed
       X in Icarus, and pass compared the previous gate's code.
     - TEST low for three running clocks is the reset and a pin rule, the bench
       holds TEST low for 1 us, and pass is computed from the count being
       loaded.
     - testmode at three corners with 10 samples (code and pass after the
       first gate): run S2 gives codes 11 to 22 and pass 1 in all 30 samples.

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
       (benches/measure.py, settled_start); inl runs nine periods of the
       slowest allowed carrier at each level.
     - tests/test_measure.py (a record that never settles gives no figure),
       main and inl.
   * - 8
     - A device-current probe for the skew fails once steer is extracted.
     - The switching instants are the kinks in VINT's slope, from line fits of
       the ramps on either side, against OUT at VDD/2 (benches/measure.py,
       edge_skew).
     - tests/test_measure.py (2 ns and 5 ns delays in both orders give +3 ns
       and -3 ns). The planted fault slow_outbuf_pulldown (outbuf's first
       pull-down drawn 8 um long) moved skew_ns from -0.22 to +1.91 ns and the
       duty cycle by -0.16%, skew times carrier, at tt in a main run before the
       Schmitt trigger's last change, and run S2's faults check sees edge_skew
       fail under it. On the extracted steer, run S2 gives -0.070, -0.068 and
       -0.047 ns (tt, ss, ff) against -0.036, -0.022 and -0.027 ns on the
       schematic in run S2s, within 0.046 ns.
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
     - loop at three corners and two photodiode capacitances: run S2 gives
       84.2 and 79.1 deg (tt), 90.9 and 89.5 deg (ss), 78.0 and 74.3 deg (ff)
       at 0.5 and 5 pF.
   * - 11
     - The IREF mirror chain's flicker noise was left out of the noise budget.
     - 20/20 um NMOS in the IREF mirror and 960 um2 PMOS unit stacks.
     - noise with each chain device's contribution printed: run S2 gives
       0.218 nA (tt) and 0.199 nA (ss), of which the IREF mirror gives 0.212
       and 0.190 nA.
   * - 12
     - The model's loop delay left out the integrator's lag.
     - The model adds 1/(2 pi f) to each delay, where f is the integrator
       loop's unity-gain frequency from the model bench's own loop run at 2 pF
       (11.1, 11.3 and 10.8 MHz, so 14.1 to 14.7 ns).
     - model at three corners: run S3 gives the model's mid-scale carrier
       within 0.29% (tt), 0.04% (ss) and 0.84% (ff) of the bench's own
       transistor run; tests/test_model.py checks that the lag acts as a delay.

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
     - startup (start_low_us, start_high_us): run S2 at ss_1v70_m20C reads the
       tail-gate net at 0.85 V and 1.64 V 1 ns after the forced starts at 0 V
       and 1.7 V, so the two states do differ, and both reach a steady carrier
       by 14.5 us. The supply step couples the net most of the way to mid-rail
       within that nanosecond. TG is labelled in the drawn quantizer, so the
       .ic reaches its extracted net.
   * - 14
     - QB cannot come from the Schmitt trigger's self-bias side.
     - The Schmitt trigger outputs Q only. steer builds two phases from Q with
       cross-coupled NORs, and each switch gate is the delayed phase of the
       other side, so the switches overlap on and IFB is never interrupted.
       The first cut drove each gate from its own phase, which opened both
       switches for 0.12 to 0.27 ns at every edge (design notes).
     - main skew_ns, and steer's own row net_charge on the drawn block: 0.03
       to 0.08 fC per cycle over the corners (run A2).
   * - 15
     - The MIM model ignores mult, its corners are +/-12%, and the widest legal
       pfet is 20 um long.
     - cint is four separate MIM instances, and the unit stacks are series
       instances of L = 20 um devices.
     - main fc_mhz at ss_1v70_m20C and ff_1v90_85C.

Second review
-------------

Cases 16 to 20 came from reading the first whole run as a netlist review, and
cases 21 to 26 from a review of the revised quantizer plan against the
requirements. Their numbers follow on from the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 8 22 22 30

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 16
     - Serious
     - The hysteresis pair ran as a switch: with both inputs at VCM the two
       states carried 6.22 and 9.61 uA of IH at tt, because B rested near a rail,
       XM5 was in triode and the hysdac units kept 0.13 V of Vds.
     - B is bounded by limiters whose level is a ladder current through poly
       floating on TG, and the pair is wide enough to steer IH fully within that
       bound (design notes, Hysteresis pair running as a switch).
     - hyst's operating points and the rows ih_states and off_device at three
       corners: run S2 gives IH of 16.5 and 16.6 uA (tt), 11.0 and 11.2 uA (ss), 20.4 and 20.6 uA (ff) with Q low and Q high at code 01, 0.55 to 1.3% apart, and the off device at 0.21 to 4.42% of IH over every code and state. At the crossing ff_1v70_85C the off device carries 5.37% (run X1), open in signoff/pending.
   * - 17
     - Serious
     - The delay was slewing before regeneration: B moved about 0.75 V at
       0.12 V/ns before XM6 turned off, 6.81 ns at tt.
     - B's swing from TG is about 0.4 V, and Q comes from a PMOS pair on B and
       TG with its own tail, then one inverter.
     - qdelay on the extracted quantizer at three corners: run S2 gives 3.31 ns (tt), 4.25 ns (ss) and 4.08 ns (ff), and the quantizer's own configuration 3.30, 4.32 and 3.97 ns with hysdac as a schematic (run A2). The plan's 3.5 ns target is missed at ss and ff (signoff/pending).
   * - 18
     - Serious
     - At ss the PMOS code switch left G0 at 0.454 V against BR at 0.360 V, so a
       switched unit gave 0.44 uA against the fixed unit's 0.74 uA.
     - Transmission gates pass BR to G0 and G1.
     - hyst's row unit_weight (switched units against the fixed one at code 11)
       and hysdac's own row weight_err with 30 mismatch samples at three
       corners: 0% in run S2 without mismatch, and at most 3.49% over 30 samples at each corner in run A2.
   * - 19
     - Moderate
     - hysdac drew 21.8 uA for a half-size replica.
     - The level shift is a 1 uA string floating on VCM in place of three 2 uA
       followers, and the replica runs at L = 1.3 um.
     - hyst's hysdac_ua: 27.3 uA at tt, of which IH is 16.5 uA (run S2). The 12 uA budget is missed, since the
       quantizer's speed needs IH near the branch current (signoff/pending).
   * - 20
     - Moderate
     - The hand equation assumed matched inverters while R is near 2.
     - Each state's shift is b0 (s - 1)/(s + R) with that state's own b0, IH,
       ID and R (model/hysteresis.py).
     - tests/test_hysteresis.py (0.172 b0 at R = 1 and 0.121 b0 at R = 2, and
       the shift solving both square laws); hyst's eq_err_pct: 31.1% at tt (code 11) and 83.7% at ff (code 00) in run S2, and none at ss, where the INN inverter's PMOS is off with Q high at codes 10 and 11; open in signoff/pending with the attempts of the design notes.
   * - 21
     - Serious
     - A clamp on B's high level alone does not bound the slow edge, and a
       limiter of diode-connected LVT devices clamps at a threshold that runs
       from about 0.2 V at ff to 0.7 V at ss.
     - Both limiters take their gate from a replica diode on the ladder, so the
       level is the ladder's current through poly in both directions.
     - hyst's swing_qlow_mv and swing_qhigh_mv at three corners: B - TG rests at +443 and -424 mV (tt), +389 and -397 mV (ss), +434 and -411 mV (ff) in run S2.
   * - 22
     - Serious
     - The stack above TG is tight at ss: VDD - VCM must hold the unit's
       saturation voltage and the pair's source-gate voltage.
     - The pair runs at low overdrive with its well on VDD, and IH stays near
       the branch current at code 01.
     - hyst's unit_vds per state at code 01 and unit_vds_v over every code:
       at code 01 run S2 leaves the units 0.34 and 0.37 V (tt), 0.24 and 0.28 V (ss), 0.39 and 0.43 V (ff) in the two states. At ss and codes 10 and 11 with Q high they fall to 0.15 and 0.11 V (signoff/pending).
   * - 23
     - Serious
     - An inverter cannot restore Q from a bounded swing at ff.
     - A PMOS pair on B and TG with a mirror load; its output's high level stays
       a gate-source drop below VDD, where the plain-threshold inverter after
       it is off at ff.
     - qdelay at ff_1v90_85C: 4.08 ns in run S2, with Q rail to rail.
   * - 24
     - Serious
     - Device probes fail once the quantizer is extracted, which would void
       the hyst bench at every corner.
     - hyst is one command bench: its sweep takes the hysteresis from INP and Q
       through the netlist that signoff gives, and a second run on the
       schematic blocks gives the operating points and the equation.
     - The hysteresis row is judged on the extracted quantizer: run S2 gives 125.6, 132.9 and 98.3 mV at code 01.
   * - 25
     - Wrong for this design
     - Test-mode duty over a fixed 16 us window errs by up to a quarter of a
       period over the window.
     - The testmode bench already takes the duty over whole OUT periods inside
       the gate.
     - testmode at three corners with 10 samples: 49.98 to 50.11% over 30 samples in run S2.
   * - 26
     - Minor
     - The kit's KLayout PCells import gdsfactory, which is not installed.
     - Magic draws every device with the kit's own procedures, and KLayout runs
       the kit's DRC deck and draws the plots.
     - The three layout scripts in layout/ and doc/plots/layout_plots.py.

Third review
------------

Cases 27 to 37 are the findings of "Design review of the plan" (sections
Findings of the landing review and Findings of the review of the revised plan)
that followed run S3 and its CI run: 27 to 31 on those runs, 32 to 37 on the
plan for the trip-point equation, the hysdac codes and CI's cost. Runs R3 (the release run of this tree), X2 (the crossings),
B1 and A1 (the step settings) and A3 (the drawn blocks alone) are named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 8 22 22 30

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 27
     - Serious
     - The hysteresis equation took its terms where the trigger rests. With Q
       low the upper limiter carried 14.1 of the 16.5 uA of IH, and with Q high
       IH on TG had weakened the PMOS tail, so the square law's premises held in
       neither state (31% at tt, 84% at ff in run S3).
     - The states run finds each state's threshold by bisection on the
       schematic blocks and reads the terms 3 mV short of it, with the limiter's
       current and VP and VN beside them.
     - hyst.eq_err_pct at the three corners: 3.2% (tt), 34.6% (ss) and 12.0% (ff), worst code, in R3. The row stays open at
       ss (signoff/pending).
   * - 28
     - Serious
     - CI took 361 CPU-minutes, which a two-core machine cannot run within two
       hours. Every long transient bounded its step at 0.5 ns.
     - Each transient deck states its own bound (4 ns with trtol 1 for the loop
       benches), saves only what it reads, and testmode stops at 29.5 us.
     - The before-and-after table of B1 and A1 in the design notes (every figure
       within its tolerance, every code unchanged, 6,573 against 2,736 s for
       the eight benches), and the per-bench budget from R3.
   * - 29
     - Moderate
     - At ss_1v70_m20C with Q high, codes 10 and 11 turned the INN inverter's
       PMOS off and left the hysdac units 0.15 and 0.11 V of Vds.
     - hysdac has a fixed base of N0 = 15 units below one HYS0 unit and two
       HYS1 units, so code 11 carries 18/16 of code 01's IH.
     - Rows unit_vds and switching_pmos: 0.313, 0.212 and 0.357 V and 0.287, 0.010 and 0.570 V (tt, ss, ff) in R3, and
       at least 0.246 V and 0.148 V at the crossings in X2.
   * - 30
     - Moderate
     - A step up of the code joined units whose gates were parked at VDD to
       BR, which pulled BR from 0.38 to 1.07 V at ss, so the first interval was
       0.6 of the settled one.
     - Every unit's gate stays on BR, and each bit steers its units' drains to
       IH or to VSS.
     - Row hys_change_first: 0.05, 0.09 and 0.06% (tt, ss, ff) in R3.
   * - 31
     - Minor
     - Margins at the crossings were thin: 4.92 ns of quantizer delay and 5.37%
       in the off device at ff_1v70_85C (run X1).
     - The redesigned hysdac lowers the top code's IH, and its IH track was
       redrawn between two unit rows, away from BR (IH to BR 12.0 to 2.0 fF).
     - X2: off device 4.61%, delay 4.93 ns at ff_1v70_85C. The 4.5 ns and
       95 to 140 mV aims are still missed at two crossings (signoff/pending).
   * - 32
     - Serious
     - Terms read at the trip need the matching algebra: b0 (s - 1)/(s + R)
       with b read at the trip reads 17% low at R = 1 and IH/ID = 1.
     - model/hysteresis.py takes b (s - t)/(R + t) from Eq. 13 and Eq. 15 of
       the quantizer's paper, with each node's own feedback current and the
       PMOS in triode where its Vds falls under b.
     - tests/test_hysteresis.py: 0.172 b0 and 0.121 b0 at R = 1 and 2, 0.207 b
       at the trip, both orders of the worst state, and a garbled table.
   * - 33
     - Serious
     - hysdac's weight row compared IH(c) with (c + 1) IH(00), which a perfect
       DAC with a base of N0 units fails.
     - N0 is the n0 parameter of benches/hysdac_weights.sp, and the row compares
       IH(c) with (N0 + c)/N0 IH(00).
     - ``signoff run signoff/hysdac.toml`` (SIGNOFF PASS, 0.79% worst of 30
       samples a corner) and tests/test_hysdac.py, which checks N0 against the
       block and its layout script.
   * - 34
     - Serious
     - A base of three units would put the top code where ss already failed;
       the 0.2 V floor allowed about 1.22 times the default IH.
     - N0 = 15, the smallest base that kept both the PMOS above threshold and
       the units above 0.2 V at ss in scratch runs of N0 = 7 and 15.
     - Rows unit_vds and switching_pmos in R3, and X2.
   * - 35
     - Serious
     - The trip-point operating point could land past the fold, since schmitt's
       schematic wrote XM1 to XM4 as single devices where the layout draws two
       fingers each.
     - Thresholds found by bisection on the states run's own netlist, XM1 to
       XM4 written as their drawn fingers (LVS still matches), hyst_mv taken
       from the sweep alone.
     - hyst at the three corners in R3 and at the four crossings in X2, every
       state found; tests/test_hyst_post.py.
   * - 36
     - Serious
     - A step bound alone was estimated to leave CI at about 167 CPU-minutes,
       since testmode's steps follow the clock's edges.
     - The step settings above, with each bench's cost taken from one whole run
       of the release configuration (R3).
     - The per-bench budget in the design notes, from R3's run folders.
   * - 37
     - Moderate
     - The code-step rule failed even a clean step: the interval that spans the
       step lies between the old and new half-periods.
     - The hyschange bench judges the first whole interval after the first
       edge at the new code against the settled interval of its kind.
     - hyschange.first_err_pct (row hys_change_first) at the three corners, and
       its known answers in tests/test_modes.py.

Fourth review
-------------

Cases 38 to 47 are the findings of "Design review of the plan" (sections
Findings of the landing review and Findings of the review of the revised plan)
that followed run R3: 38 to 40 on R3's trip tables, 41 to 45 on the plan for the
lower trip, 46 on the weight row and 47 on whole-circuit runs with mismatch.
Case 48 came from a full-scale run on the tree of R5.
Runs R5 (the release run of this tree), X3 (the crossings), T1 (the tail search)
and M2 (the mismatch search) are named in the README and the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 8 22 22 30

   * - No.
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
   * - 38
     - Serious
     - At ss the lower trip was made through the tails: VP fell to 1.54 to
       1.48 V and the switching PMOS kept 137 to 56 mV and 2.0 to 0.68 uA,
       against 230 mV and 4.7 uA at the upper trip, and the equation read
       34.6% low at code 11.
     - The tails respond alike to a rise of TG: a plain-threshold NMOS tail
       near saturation on TG, the PMOS tail on SH, the ladder's top, and a
       1 um leg on INN. VP and VN then fall together by about the threshold
       shift at the lower trip.
     - Rows trip_ratio (at most 1.2), switching_pmos (at least 0.1 V, rest and
       trip) and hysteresis_equation, all met in R5; the tail search T1 in the
       design notes.
   * - 39
     - Moderate
     - The base of 15 units made the select a trim: 118.9 to 147.1 mV over the
       codes at tt.
     - N0 = 7 with a two-finger diode, so IH(11)/IH(00) = 10/7. Six units put
       the trip ratio at ss outside 20% at both ends of the codes.
     - hyst.ih_span at every corner and the datasheet's code table (R5).
   * - 40
     - Minor
     - The switching-PMOS row read the rest state against 0 V, and passed with
       9.6 mV at ss.
     - hyst.b0_min_v is the lesser of the rest and trip overdrives, and the row
       asks 0.1 V.
     - Row switching_pmos in R5 and at the crossings in X3.
   * - 41
     - Serious
     - Tails from the mean of B and TG leave the lower trip where it was,
       since at the trip the mean sits within 0.08 V of TG.
     - Not taken. The tails stay on the trigger's own nodes, sized so that the
       rise of TG at the lower trip lowers VP and VN alike.
     - The trip tables of the hyst bench (VP, VN and ID at each trip) in R5.
   * - 42
     - Serious
     - Bounds that feed TG what they shed from B put IH back through the tails
       in both states.
     - The limiters are unchanged: XMCH sheds to VSS and XMCL draws from VDD,
       and neither feeds TG.
     - The limiter currents printed at each trip in R5.
   * - 43
     - Serious
     - A base of six units with hysdac's ratios kept would grow the replica and
       take the supply to about 260 uW.
     - The units grow through the unit-to-diode ratio (two diode fingers), the
       replica's current is unchanged, and the VCM replica runs at half its
       current.
     - Row power in R5 and the block budget in the design notes.
   * - 44
     - Moderate
     - The 95 to 140 mV aim is narrower than the poly spread of dV and the
       ladder.
     - The ladder's bars went from 34 to 42 um, so the limiters carry less of
       IH at the trips and ss over ff fell from 1.47 to 1.44. dV still follows
       the poly.
     - The hysteresis at the three corners in R5 and at the crossings in X3;
       the missed aim stands in signoff/pending.
   * - 45
     - Moderate
     - A high-poly sense on B and TG would load them with about 19 fF.
     - No sense was added. The PMOS tail's gate hangs from SH behind the
       ladder's resistors, and the only new load on TG is the NMOS tail's gate.
     - Row quantizer_delay in R5 and X3, with the drawn trigger's B and TG at
       4.1 and 5.4 fF of wiring.
   * - 46
     - Minor
     - hysdac's weight row checks codes, not units, so at N0 = 15 a missing
       unit read 6.3% and a half unit 3.1%.
     - With N0 = 7 a missing HYS0 unit reads 12.5% and a half unit 6.3%, both
       outside 5%.
     - ``signoff run signoff/hysdac.toml`` with 30 samples a corner in R5.
   * - 47
     - Serious
     - The hysteresis spread by about 20% either way under mismatch, mostly
       from hysdac, and no row ran it.
     - The replica pair at three times its area, and code 01 centred for the
       row. Three resizings of hysdac were tried (design notes); none narrowed
       the spread without moving IH over the corners.
     - Row hysteresis_mismatch (10 samples a corner, 80 to 160 mV) in R5; the
       spread of 1.25 is an aim that stays listed.
   * - 48
     - Serious
     - With 2 uA in, VINT railed, since IFB is below 2 uA, and XMCL fed B
       without bound: 420 uW.
     - XMCL's drain is fed by a 16 uA PMOS from PR.
     - Row power_full_scale: 229.4 uW in R6.

Test mode
---------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 30

   * - No.
     - Failing case
     - Fix in the design
     - Covered by
   * - T1
     - With the loop saturated at 2 uA when TEST rises, the replica needs
       several microseconds to pull VINT back, and a 32-clock wait let the
       first gate count too few edges.
     - The controller waits 192 clocks before its first gate, and code and
       pass are valid from 451 clocks after TEST rises.
     - testmode from a saturated start (rows testmode_recovery_code and
       testmode_recovery_pass) at three corners: run S2 gives codes 14 (tt),
       12 (ss) and 20 (ff), pass 1 at each.
   * - T2
     - With CLK stopped, TEST low never reached the synchroniser, so an old
       gate could finish after TEST rose again and give a false pass.
     - TEST must be low for three running clocks before every rise of TEST,
       not only after power-up (pin table).
     - tests/cases/ctrl_cosim.sp, the stopped-clock case.
   * - T3
     - TEST raised 4 clocks after a 1 us supply ramp: the first gate fell in
       start-up, CODE 3 to 7, PASS 0.
     - Read CODE and PASS from the second gate, 707 clocks after TEST rises.
     - Datasheet pin table; not simulated here.
