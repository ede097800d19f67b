# asdm

asdm is a time-encoding light-sensor front end for SKY130 imaging and ambient-light chips. It is an asynchronous sigma-delta modulator that turns a 0 to 2 uA photodiode current into a pulse train OUT whose duty cycle is Iin / 2 uA, for 1.7 to 1.9 V and -20 to 85 C. A test mode swaps the photodiode for an on-chip half-scale replica and lets a small SystemVerilog controller count carrier cycles over a 16 us gate, so a tester reads one code and one pass flag.

The circuit is SPICE on the sky130A kit's devices, one block a file in `blocks/`. Nothing is drawn yet: every figure below is from the schematic.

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
                                         |
                                         +--> Q --> outbuf --> OUT --> asdm_ctrl --> CODE[5:0], PASS
                                                              CLK, TEST, LIM_LO[5:0], LIM_HI[5:0]
```

The OTA holds the photodiode node X at VCM and integrates the photocurrent against the 2 uA feedback current IFB on cint. The quantizer is the self-biased, fully complementary differential Schmitt trigger of Jani and Oza ("Low Power Differential CMOS Schmitt Trigger with Adjustable Hysteresis", Fig. 2 and Fig. 3), whose cross-coupled pair carries the binary-weighted current from hysdac. While Q is high, steer sends IFB into X, and otherwise into PARK, a buffered copy of VCM. Charge balance makes OUT's duty cycle Iin / IFB. The datasheet is `doc/datasheet.rst` and the review of the plan is `doc/design_review.rst`.

## Results

All figures come from one whole sign-off run on the schematic (`signoff run signoff/asdm.toml`, 25 December 2026, verdict SIGNOFF OPEN), called run S1 below and in the other documents. Nothing is extracted yet, and the model is not built. Rows with samples show the range over 10 mismatch samples (30 for the replica ratio, mean +/- 3 sigma).

| row | limit | tt_1v80_27C | ss_1v70_m20C | ff_1v90_85C | source | status |
|---|---|---|---|---|---|---|
| duty-cycle error at mid-scale | 1% at tt, 2% | 0.043% | 0.366% | 0.088% | schematic | met |
| INL, endpoint fit, 5% to 95% | 0.2% FS | 0.0075% | 0.0015% | 0.0076% | schematic | met |
| offset, untrimmed | reported | 0.001% FS | -0.002% FS | 0.051% FS | schematic | measured |
| gain error, untrimmed | reported | 0.098% | 0.736% | 0.059% | schematic | measured |
| carrier at mid-scale | 0.5 to 2 MHz | 0.823 MHz | 1.107 MHz | 1.377 MHz | schematic | met |
| edge skew | 1 ns | -0.058 ns | -0.019 ns | -0.048 ns | schematic | met |
| supply power | 250 uW at tt | 192.5 uW | 140.7 uW | 262.6 uW | schematic | met at tt |
| test-mode duty, 10 samples | 49 to 51% | 49.99 to 50.08% | 49.97 to 50.11% | 49.99 to 50.08% | schematic | met |
| test-mode code, 10 samples | 8 to 32 | 10 to 19 | 15 to 21 | 17 to 31 | schematic | met |
| test-mode pass, 10 samples | 1 | 1 | 1 | 1 | schematic | met |
| test-mode code from a saturated loop | 8 to 32 | 13 | 18 | 23 | schematic | met |
| start-up | 20 us | 14.1 us | 14.8 us | 13.5 us | schematic | met |
| replica ratio, 30 samples, mean +/- 3 sigma | +/-0.5% | -0.26 to 0.38% | -0.29 to 0.41% | -0.24 to 0.35% | schematic | met |
| hysteresis at code 01 | 80 to 160 mV | 128.7 mV | 86.1 mV | 85.1 mV | schematic | met |
| hysteresis equation, worst code | 25% | 51.2% | 21.6% | 137% | schematic | missed |
| quantizer delay at 10 mV | 5 ns | 6.81 ns | 6.44 ns | 5.76 ns | schematic | missed |
| phase margin, 0.5 pF / 5 pF | 45 deg | 84.1 / 79.1 deg | 90.8 / 89.5 deg | 77.9 / 74.3 deg | schematic | met |
| input noise, 1 Hz to 10 kHz (stretch) | 0.3 nA | 0.218 nA | 0.199 nA | 0.220 nA | .noise estimate | met |
| SNDR, model | 50 dB | | | | model | not built |
| model against transistors | 10% | | | | model | not built |
| controller bench, reset test | 0 failures, 0 unknown | 0, 0 | | | Icarus | met |
| controller flow | 0 violations, slack >= 0 | 0 violations; setup 8.94 / 9.72 ns, hold 0.80 / 0.11 ns (slow / fast) | | | OpenROAD, sky130hd | met |

The open items, with their reasons, are in `signoff/pending`, which CI prints.

## Commands

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with ngspice 45, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`, and the sky130A kit in `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main bench at the typical corner:

```
make main
```

Run the tests:

```
make test
```

`make signoff` runs the whole sign-off (`signoff run signoff/asdm.toml`), which CI runs on a clean clone through `.ci/run`. `make logic` and `make flow` run the controller's bench and its OpenROAD flow on their own.

## Layout of the repository

| folder | contents |
|---|---|
| blocks/ | one subcircuit a file; `asdm.spice` wires them |
| benches/ | ngspice decks, one a bench, and the scripts that reduce their waveforms |
| rtl/, tb/ | the test-mode controller and its Icarus bench |
| flow/ | the controller's stock OpenROAD flow on sky130hd |
| model/ | measurement code shared by the benches (`measure.py`) and the hysteresis equation |
| signoff/ | the sign-off configuration, the locked limits it includes, and the open items |
| tests/ | pytest tests, deck cases and planted faults |
| doc/ | datasheet, design review, design notes and plots |
