# asdm

asdm is a time-encoding light-sensor front end for SKY130 imaging and ambient-light chips. It is an asynchronous sigma-delta modulator that turns a 0 to 2 uA photodiode current into a pulse train OUT whose duty cycle is Iin / 2 uA, for 1.7 to 1.9 V and -20 to 85 C. A test mode swaps the photodiode for an on-chip half-scale replica and lets a small SystemVerilog controller count carrier cycles over a 16 us gate, so a tester reads one code and one pass flag.

The circuit is hand-written SPICE on the sky130A kit's devices, one block a file in `blocks/`. Nothing is drawn yet: every figure below is from the schematic.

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

@RESULTS@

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
