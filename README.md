# asdm

asdm is a time-encoding light-sensor front end for SKY130 imaging and ambient-light chips. It is an asynchronous sigma-delta modulator that turns a 0 to 2 uA photodiode current into a pulse train OUT whose duty cycle is Iin / 2 uA, for 1.7 to 1.9 V and -20 to 85 C. A test mode swaps the photodiode for an on-chip half-scale replica and lets a small SystemVerilog controller count carrier cycles over a 16 us gate, so a tester reads one code and one pass flag.

The circuit is SPICE on the sky130A kit's devices, one block a file in `blocks/`. The quantizer (schmitt), its hysteresis current (hysdac) and the feedback steering (steer) are drawn in Magic by the scripts in `layout/`, and the whole-circuit benches simulate their extracted netlists; the other blocks are schematics.

## Block diagram

```
  PD --+                                   IREF --> bias --> VCM, PARK, NB, NBC, PB, PBC, NH, VCL
       v
   inswap <--IREP (sink)-- fbsource --IFB (source)--> steer <-- Q --+
   (X clamp)                                            |          |
       +----------------------X-------------------------+          |
                              |                                    |
                      cint 4.2 pF (top plate on X)                 |
                              |                                    |
       VCM --> ota --> VINT --------> schmitt <-- IH -- hysdac <-- HYS1, HYS0
                                      (NB)
                                         |
                                         +--> Q --> outbuf --> OUT --> asdm_ctrl --> CODE[5:0], PASS
                                                              CLK, TEST, LIM_LO[5:0], LIM_HI[5:0]
```

The OTA holds the photodiode node X at VCM and integrates the photocurrent against the 2 uA feedback current IFB on cint. The quantizer is the self-biased, fully complementary differential Schmitt trigger of Jani and Oza ("Low Power Differential CMOS Schmitt Trigger with Adjustable Hysteresis", Fig. 2 and Fig. 3), whose cross-coupled pair carries the binary-weighted current from hysdac. Limiters set by a ladder current through poly bound its output B to about 0.4 V from the self-bias node TG, and a PMOS pair on B and TG with one inverter restores Q. While Q is high, steer sends IFB into X, and otherwise into PARK, a buffered copy of VCM. Charge balance makes OUT's duty cycle Iin / IFB. The datasheet is `doc/datasheet.rst` and the review of the plan is `doc/design_review.rst`.

## Results

The figures come from these runs, all on 25 and 26 December 2026:

| run | command | what it simulates |
|---|---|---|
| R3 | `signoff run signoff/asdm.toml --release` (verdict SIGNOFF FAIL: the hysteresis equation at ss is the one failed row; every planted fault is caught) | steer, hysdac and schmitt extracted, the other blocks as schematics; the loop model from block runs on that netlist |
| R2 | the same, before the hyschange deck's second code-00 segment was lengthened and the zero deck given trtol=1 | the two bench failures that led to those fixes (design notes) |
| A3 | `signoff run` on `signoff/steer.toml`, `schmitt.toml` and `hysdac.toml` (each SIGNOFF PASS) | each drawn block alone, extracted |
| X2 | `make crossings` | main, startup, ratio, hyst, qdelay and loop at four crossing corners, outside CI |
| B1, A1 | `signoff sim signoff/asdm.toml` on the eight benches whose step settings changed, at the three corners, with the old and the new settings | the step settings' tolerance table (design notes) |
| S3, R1, S2, A2, X1, E1, E2 | the runs of the previous tree, with the first hysdac | cited in the design notes and review |
| S2s | `signoff sim signoff/asdm.toml main --schematic` at the three corners, previous tree | every block as a schematic |
| M1 | the model bench on the first cut's blocks, in a scratch configuration | the model against the first whole run's carriers (design notes) |
| H1 | scratch copies of the hyschange deck at ss, probing hysdac's BR, previous tree | the early edge after a step up of the code (design notes) |
| S1 | the first whole run, all schematic | kept only where a figure was not run again |
| O1 | `signoff sim signoff/asdm.toml overrange` at the three corners, on the first cut's schematic | over-range, outside CI, not repeated since |
| F1 | a scratch deck at tt on the schematic blocks, INP held 0.3 V from VCM | the quantizer's current away from its thresholds (design notes) |

Rows with samples show the range over 10 mismatch samples (30 for the replica ratio, mean +/- 3 sigma; 30 for the hysdac weights). Source: extracted means the three drawn blocks extracted and the others as schematics; model means the loop model with parameters from block runs on that netlist.

| row | limit | tt_1v80_27C | ss_1v70_m20C | ff_1v90_85C | source | status |
|---|---|---|---|---|---|---|
| duty-cycle error at mid-scale | 1% at tt, 2% | 0.057% | 0.373% | 0.093% | extracted, R3 | met |
| INL, endpoint fit, 5% to 95% | 0.2% FS | 0.0095% | 0.0054% | 0.0133% | extracted, R3 | met |
| offset, untrimmed | reported | 0.002% FS | 0.002% FS | 0.051% FS | extracted, R3 | measured |
| gain error, untrimmed | reported | 0.096% | 0.733% | 0.058% | extracted, R3 | measured |
| carrier at mid-scale | 0.5 to 2 MHz | 0.853 MHz | 0.707 MHz | 1.203 MHz | extracted, R3 | met |
| edge skew | 1 ns | -0.070 ns | -0.068 ns | -0.050 ns | extracted, R3 | met |
| edge skew, schematic | | -0.036 ns | -0.022 ns | -0.027 ns | schematic, S2s | within 0.046 ns of the extracted steer |
| supply power | 250 uW at tt | 235.0 uW | 163.9 uW | 319.5 uW | extracted, R3 | met at tt |
| SNDR, -1 dBFS 1 kHz in 10 kHz (stretch 56 dB) | 50 dB | 72.1 dB | 72.3 dB | 70.0 dB | model, R3 | met |
| model against transistors, mid-scale carrier | 10% | 0.31% | 0.06% | 0.89% | model, R3 | met |
| test-mode duty, 10 samples | 49 to 51% | 49.99 to 50.09% | 49.98 to 50.10% | 49.99 to 50.09% | extracted, R3 | met |
| test-mode code, 10 samples | 8 to 32 | 13 to 18 | 10 to 15 | 18 to 23 | extracted, R3 | met |
| test-mode pass, 10 samples | 1 | 1 | 1 | 1 | extracted, R3 | met |
| test-mode code from a saturated loop | 8 to 32 | 14 | 12 | 19 | extracted, R3 | met |
| resettling after TEST falls, 1.9 uA | 2 us | 0.30 us | 0.36 us | 0.21 us | extracted, R3 | met |
| HYS stepped while running: longest interval against the longer settled half-period | 1.25 | 1.002 | 1.008 | 1.002 | extracted, R3 | met |
| HYS stepped while running: shortest pulse | 50 ns | 546 ns | 648 ns | 390 ns | extracted, R3 | met |
| HYS stepped while running: first whole interval against the settled one | 10% | 0.05% | 0.09% | 0.06% | extracted, R3 | met |
| HYS stepped while running: settled duty error | 2% | 0.060% | 0.374% | 0.095% | extracted, R3 | met |
| carrier at zero input, photodiode leakage alone | 1.7 kHz | | | 2.35 kHz | extracted, R3 | met at ff only |
| start-up | 20 us | 14.1 us | 14.5 us | 13.5 us | extracted, R3 | met |
| replica ratio, 30 samples, mean +/- 3 sigma | +/-0.5% | -0.26 to 0.38% | -0.29 to 0.41% | -0.24 to 0.35% | schematic, R3 | met |
| hysteresis at code 01 | 80 to 160 mV | 128.1 mV | 138.8 mV | 99.1 mV | extracted, R3 | met |
| hysteresis equation, worst code | 25% | 3.2% | 34.6% | 12.0% | schematic, R3 | missed at ss |
| quantizer delay at 10 mV | 5 ns | 3.33 ns | 3.85 ns | 4.10 ns | extracted, R3 | met |
| two states' IH apart, code 01 | 10% | 0.14% | 0.32% | 0.20% | schematic, R3 | met |
| switched hysdac units against a fixed one | 5% | 0.04% | 0.06% | 0.03% | schematic, R3 | met |
| off device against IH, worst code and state | 5% | 0.28% | 0.07% | 3.95% | schematic, R3 | met |
| least hysdac unit Vds, every code and state | 0.2 V | 0.313 V | 0.212 V | 0.357 V | schematic, R3 | met |
| least overdrive of the switching PMOS, every code and state | above 0 | 0.287 V | 0.010 V | 0.570 V | schematic, R3 | met |
| phase margin, 0.5 pF / 5 pF | 45 deg | 84.2 / 79.1 deg | 90.9 / 89.5 deg | 78.0 / 74.3 deg | schematic, R3 | met |
| input noise, 1 Hz to 10 kHz (stretch) | 0.3 nA | 0.218 nA | 0.199 nA | 0.220 nA | .noise estimate, R3 | met |
| schmitt alone: delay at 10 mV | 5 ns | 3.30 ns | 3.92 ns | 4.03 ns | extracted, A3 | met |
| hysdac alone: code weights against (15 + c)/15, 30 samples | 5% | | at most 0.79% over all corners | | extracted, A3 | met |
| steer alone: net charge into X per cycle | 0.8 fC | | 0.03 to 0.08 fC over all corners | | extracted, A3 | met |
| controller bench, reset test | 0 failures, 0 unknown | 0, 0 | | | Icarus, R3 | met |
| controller flow | 0 violations, slack >= 0 | 0 violations; setup 8.94 / 9.72 ns, hold 0.80 / 0.11 ns (slow / fast) | | | OpenROAD, sky130hd, R3 | met |

The hysteresis equation is taken where each state trips, on the schematic blocks. At ss it misses at every code (18.9 to 34.6%), because the INN inverter's PMOS with Q high runs near threshold there, and the row stays open with the analysis in the design notes. The zero-input row runs at ff_1v90_85C alone, since only there does the photodiode's leakage (about 1 nA) give a carrier that a transient run can reach. The TEST-fall figure is taken with TEST falling at the start of the short interval (datasheet, test mode). At the crossings (run X2) every row holds, with the quantizer delay closest to its limit at fast and hot at 1.7 V (4.93 ns); the figures are in `doc/design_notes.rst`. All three drawn blocks are clean in Magic's full rules and the kit's KLayout deck and match in netgen (run A3). The four planted faults of `signoff/asdm.toml` are each caught in R3: a shorted replica mirror stack (replica ratio), a controller that passes on the previous gate's count (logic bench), a slow pull-down in outbuf (edge skew) and the IREF mirror drawn at logic size (SNDR, model). The layout fault of `signoff/steer.toml`, the steer switch gates drawn without their via1, is caught by LVS.

The open items, with their reasons, are in `signoff/pending`, which CI prints.

## Commands

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic, netgen, KLayout, and the sky130A kit in `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main bench at the typical corner:

```
make main
```

Run the tests:

```
make test
```

`make layout` draws the three blocks into `build/gds/`, and the benches need it first. `make signoff` runs the whole sign-off (`signoff run signoff/asdm.toml`), which CI runs on a clean clone through `.ci/run`, together with the drawn blocks' own configurations (`signoff/steer.toml`, `schmitt.toml` and `hysdac.toml`). `make logic` and `make flow` run the controller's bench and its OpenROAD flow on their own. `make crossings` runs each block's shortest bench at the four crossing corners of `crossings/crossings.toml`, outside CI, and `make overrange` runs the over-range bench, which no row uses and CI leaves out. `$PYTHON_EXE doc/plots/layout_plots.py` draws the layout plots from `build/gds/`.

## Layout of the repository

| folder | contents |
|---|---|
| blocks/ | one subcircuit a file; `asdm.spice` wires them |
| benches/ | ngspice decks and command benches, one a bench, and the scripts that reduce their waveforms (`measure.py`) |
| layout/ | Magic scripts that draw schmitt, hysdac and steer |
| rtl/, tb/ | the test-mode controller and its Icarus bench |
| flow/ | the controller's stock OpenROAD flow on sky130hd |
| model/ | the edge-to-edge loop model (`asdm.py`) and the quantizer's hysteresis equation |
| signoff/ | the sign-off configurations, the locked limits, the drawn blocks' own limits, and the open items |
| crossings/ | the configuration of the crossing corners, outside CI |
| tests/ | pytest tests, deck cases and planted faults |
| doc/ | datasheet, design review, design notes and plots |
