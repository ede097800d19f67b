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

The OTA holds the photodiode node X at VCM and integrates the photocurrent against the 2 uA feedback current IFB on cint. The quantizer is the self-biased, fully complementary differential Schmitt trigger of Jani and Oza ("Low Power Differential CMOS Schmitt Trigger with Adjustable Hysteresis", Fig. 2 and Fig. 3), whose cross-coupled pair carries the binary-weighted current from hysdac. Limiters set by a ladder current through poly bound its output B to about 0.4 V from the self-bias node TG, the lower limiter drawing at most 16 uA so that a railed input draws no more supply than a running loop, and a PMOS pair on B and TG with one inverter restores Q. While Q is high, steer sends IFB into X, and otherwise into PARK, a buffered copy of VCM. Charge balance makes OUT's duty cycle Iin / IFB. The datasheet is `doc/datasheet.rst` and the review of the plan is `doc/design_review.rst`.

## Results

The figures come from these runs, all on 25 and 26 December 2026:

| run | command | what it simulates |
|---|---|---|
| R6 | `signoff run signoff/asdm.toml --release` (verdict SIGNOFF PASS: every row met, every planted fault caught, the lock passed) | steer, hysdac and schmitt extracted, the other blocks as schematics; the loop model from block runs on that netlist |
| R5, R4 | the same, on the two trees before the lower limiter's supply was bounded | R5 the full-scale power fault, R4 the two failures before it (design notes) |
| A5 | `signoff run signoff/schmitt.toml` | the quantizer alone, extracted, as drawn now |
| A4 | `signoff run` on `signoff/steer.toml`, `schmitt.toml` and `hysdac.toml` | each drawn block alone, extracted (schmitt as drawn before A5) |
| X4 | `make crossings` | main, startup, ratio, hyst, qdelay and loop at four crossing corners, outside CI |
| P1 | scratch decks and the qdelay and fullscale benches with `--schematic` on scratch copies of the tree | the search for the lower limiter's supply (design notes) |
| T1 | the hyst and qdelay benches with `--schematic` on scratch copies of the tree | the search for the trigger's tails (design notes) |
| M3 | `signoff sim signoff/asdm.toml hystmc --corner ss_1v70_m20C --samples 300` | the hysteresis at code 01 over 300 mismatch draws: 108.0 to 163.6 mV, mean 133.1 mV, sigma 11.0 mV, 2 draws above 160 mV |
| M2 | the hystmc bench with one block's mismatch on at a time, at ss | which blocks set the hysteresis spread (design notes) |
| X3, R3, X2, A3, B1, A1, S3, R1, S2, A2, X1, E1, E2 | the runs of the previous trees | cited in the design notes and review |
| S2s | `signoff sim signoff/asdm.toml main --schematic` at the three corners, earlier tree | every block as a schematic |
| M1, H1, S1, O1, F1 | earlier scratch and first-cut runs | kept only where a figure was not run again (design notes) |

Rows with samples show the range over 10 mismatch samples (30 for the replica ratio, mean +/- 3 sigma; 30 for the hysdac weights). Source: extracted means the three drawn blocks extracted and the others as schematics; model means the loop model with parameters from block runs on that netlist.

| row | limit | tt_1v80_27C | ss_1v70_m20C | ff_1v90_85C | source | status |
|---|---|---|---|---|---|---|
| duty-cycle error at mid-scale | 1% at tt, 2% | 0.068% | 0.412% | 0.092% | extracted, R6 | met |
| INL, endpoint fit, 5% to 95% | 0.2% FS | 0.0097% | 0.0054% | 0.051% | extracted, R6 | met |
| offset, untrimmed | reported | 0.003% FS | 0.002% FS | -0.004% FS | extracted, R6 | measured |
| gain error, untrimmed | reported | 0.111% | 0.811% | 0.124% | extracted, R6 | measured |
| carrier at mid-scale | 0.5 to 2 MHz | 0.968 MHz | 0.737 MHz | 1.298 MHz | extracted, R6 | met |
| edge skew | 1 ns | -0.126 ns | -0.179 ns | -0.113 ns | extracted, R6 | met |
| supply power of the analog blocks and IREF, without the controller and CLK, 1 uA | 250 uW at tt | 228.6 uW | | | extracted, R6 | met |
| the same, 1.99 and 2 uA | 250 uW at tt | 229.4 and 226.6 uW | | | extracted, R6 | met |
| SNDR, -1 dBFS 1 kHz in 10 kHz (stretch 56 dB) | 50 dB | 72.2 dB | 72.9 dB | 69.6 dB | model, R6 | met |
| model against transistors, mid-scale carrier | 10% | 0.43% | 0.13% | 0.99% | model, R6 | met |
| test-mode duty, 10 samples | 49 to 51% | 49.92 to 50.08% | 49.91 to 50.09% | 49.92 to 50.08% | extracted, R6 | met |
| test-mode code, 10 samples | 8 to 32 | 14 to 17 | 10 to 13 | 19 to 22 | extracted, R6 | met |
| test-mode pass, 10 samples | 1 | 1 | 1 | 1 | extracted, R6 | met |
| test-mode code from a saturated loop | 8 to 32 | 15 | 11 | 22 | extracted, R6 | met |
| resettling after TEST falls, 1.9 uA | 2 us | 0.26 us | 0.34 us | 0.19 us | extracted, R6 | met |
| HYS stepped while running: longest interval against the longer settled half-period | 1.25 | 1.002 | 1.009 | 1.003 | extracted, R6 | met |
| HYS stepped while running: shortest pulse | 50 ns | 455 ns | 595 ns | 338 ns | extracted, R6 | met |
| HYS stepped while running: first whole interval against the settled one | 10% | 0.03% | 0.03% | 0.11% | extracted, R6 | met |
| HYS stepped while running: settled duty error | 2% | 0.068% | 0.414% | 0.097% | extracted, R6 | met |
| carrier at zero input, photodiode leakage alone | 1.7 kHz | | | 2.54 kHz | extracted, R6 | met at ff only |
| start-up, 2 uA into IREF from the start of the supply ramp, until every carrier period is within 10% of the final one | 20 us | 17.7 us | 18.3 us | 17.2 us | extracted, R6 | met |
| replica ratio, 30 samples, mean +/- 3 sigma | +/-0.5% | -0.32 to 0.29% | -0.35 to 0.31% | -0.29 to 0.26% | schematic, R6 | met |
| hysteresis at code 01 | 80 to 160 mV | 112.1 mV | 132.4 mV | 92.2 mV | extracted, R6 | met |
| hysteresis at code 01, 10 mismatch samples | none | 102.8 to 121.2 mV | 120.4 to 148.9 mV | 85.8 to 97.2 mV | extracted, R6 | recorded; other mismatch draws exceed 160 mV at ss_1v70_m20C |
| hysteresis equation, worst code | 25% | 1.7% | 18.9% | 14.2% | schematic, R6 | met |
| quantizer delay at 10 mV | 5 ns | 3.11 ns | 3.59 ns | 3.65 ns | extracted, R6 | met |
| switching-PMOS current, lower against upper trip, worst code | 1.2 | 1.113 | 1.163 | 1.079 | schematic, R6 | met |
| least overdrive of the switching PMOS, rest and trip | 0.1 V | 0.397 V | 0.156 V | 0.645 V | schematic, R6 | met |
| two states' IH apart, code 01 | 10% | 0.72% | 1.56% | 0.56% | schematic, R6 | met |
| switched hysdac units against a fixed one | 5% | 0.07% | 0.19% | 0.04% | schematic, R6 | met |
| off device against IH, worst code and state | 5% | 0.17% | 0.03% | 2.39% | schematic, R6 | met |
| least hysdac unit Vds, every code and state | 0.2 V | 0.355 V | 0.222 V | 0.449 V | schematic, R6 | met |
| phase margin, 0.5 pF / 5 pF | 45 deg | 83.0 / 80.5 deg | 94.4 / 89.3 deg | 77.1 / 74.9 deg | schematic, R6 | met |
| input noise, 1 Hz to 10 kHz (stretch) | 0.3 nA | 0.217 nA | 0.197 nA | 0.219 nA | .noise estimate, R6 | met |
| controller bench, reset test | 0 failures, 0 unknown | 0, 0 | | | Icarus, R6 | met |
| controller flow | 0 violations, slack >= 0 | 0 violations; setup 8.94 / 9.72 ns, hold 0.80 / 0.11 ns (slow / fast) | | | OpenROAD, sky130hd, R6 | met |

The quantizer's two trips are made alike: at the lower trip IH enters TG, and the tails let VP and VN fall together by about the threshold shift, so the switching PMOS carries within 17% of its upper-trip current at every code and corner and the hysteresis equation holds at every corner. hysdac's base is N0 = 7 units, so code 11 carries 10/7 of code 00's IH (ih_span 1.42 to 1.43). The project's row hysteresis_mismatch in `signoff/asdm.toml` holds the ten fixed-seed samples to 80 to 160 mV, which does not bound other draws (run M3). The zero-input row runs at ff_1v90_85C alone, since only there does the photodiode's leakage (about 1 nA) give a carrier that a transient run can reach. At the crossings (run X4) every row holds, with the quantizer delay at most 4.29 ns (ff_1v70_85C) and the hysteresis at code 01 from 81.2 mV (ss_1v70_m20C_rclow) to 143.2 mV. All three drawn blocks are clean in Magic's full rules and the kit's KLayout deck and match in netgen (run A5 for schmitt, A4 for hysdac and steer). The four planted faults of `signoff/asdm.toml` are each caught in R6: a shorted replica mirror stack (replica ratio), a controller that passes on the previous gate's count (logic bench), a slow pull-down in outbuf (edge skew) and the IREF mirror drawn at logic size (SNDR, model). The layout fault of `signoff/steer.toml`, the steer switch gates drawn without their via1, is caught by LVS.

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
