asdm datasheet
==============

asdm turns a photodiode current of 0 to 2 uA into a pulse train whose duty cycle
is the current over 2 uA. It is a first-order asynchronous sigma-delta
modulator: an integrator on a two-stage Miller OTA holds the photodiode at VCM,
and a self-biased differential Schmitt trigger switches a 2 uA feedback current
into the integrator while its output is high. The carrier frequency follows
Ifb d (1 - d) / (C Vh), so it is highest at mid-scale and falls towards both ends
of the range.

Every figure on this page is from the schematic in ngspice with the sky130A
models, estimated wire loads and junction areas. Nothing is drawn or extracted
yet.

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

Figures are from run S1 (the whole sign-off run named in the README) unless a
row names another run. Conditions: code 01, Cpd = 2 pF, 1 uA in, normal mode.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_1v80_27C
     - ss_1v70_m20C
     - ff_1v90_85C
     - Limit
   * - Duty cycle at 1 uA
     - 50.043%
     - 50.366%
     - 50.088%
     - 50 +/- 1% at tt, +/- 2%
   * - INL, endpoint fit, 5% to 95%
     - 0.0075% FS
     - 0.0015% FS
     - 0.0076% FS
     - 0.2% FS
   * - Offset, untrimmed
     - 0.001% FS
     - -0.002% FS
     - 0.051% FS
     - reported
   * - Gain error, untrimmed
     - 0.098%
     - 0.736%
     - 0.059%
     - reported
   * - Carrier at mid-scale
     - 0.823 MHz
     - 1.107 MHz
     - 1.377 MHz
     - 0.5 to 2 MHz
   * - Carrier at 5% and 95%
     - 0.149, 0.164 MHz
     - 0.215, 0.181 MHz
     - 0.266, 0.259 MHz
     -
   * - Edge skew
     - -0.058 ns
     - -0.019 ns
     - -0.048 ns
     - 1 ns
   * - Supply power (VDD and IREF)
     - 192.5 uW
     - 140.7 uW
     - 262.6 uW
     - 250 uW at tt
   * - Hysteresis, codes 00, 01, 10, 11
     - 60, 129, 201, 288 mV
     - 59, 86, 115, 154 mV
     - 40, 85, 122, 151 mV
     - 80 to 160 mV at 01
   * - Quantizer delay at 10 mV, rise and fall
     - 5.21, 6.81 ns
     - 6.44, 5.98 ns
     - 5.76, 4.90 ns
     - 5 ns (missed)
   * - VCM
     - 0.864 V
     - 0.793 V
     - 0.938 V
     -
   * - Schmitt trigger and hysdac current
     - 11.7, 21.8 uA
     - 5.3, 13.7 uA
     - 20.1, 31.1 uA
     -
   * - Loop phase margin, Cpd 0.5 pF and 5 pF
     - 84.1, 79.1 deg
     - 90.8, 89.5 deg
     - 77.9, 74.3 deg
     - 45 deg
   * - Input noise, 1 Hz to 10 kHz (.noise estimate)
     - 0.218 nA rms
     - 0.199 nA rms
     - 0.220 nA rms
     - 0.3 nA (stretch)
   * - Start-up, worse of ramp and forced dead state
     - 14.1 us
     - 14.8 us
     - 13.5 us
     - 20 us
   * - Test-mode duty, 10 mismatch samples
     - 49.99 to 50.08%
     - 49.97 to 50.11%
     - 49.99 to 50.08%
     - 49 to 51%
   * - Test-mode code, 10 mismatch samples
     - 10 to 19
     - 15 to 21
     - 17 to 31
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
same schematic, outside CI, since no row of the specification uses it.

The hysteresis ladder expands with the code, because IH lands on the self-bias
net TG and moves both tails. The hand equation of the paper's square law misses
it by up to 137% at ff (see the design notes).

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

VINT and OUT at mid-scale, tt_1v80_27C, main bench of run S1.

.. image:: plots/duty_error.png

Duty-cycle error against input level, tt_1v80_27C, inl bench of run S1; the endpoint line takes out the slope, which leaves 0.0075% FS.
