.subckt ctrl VDD VSS CLK TEST CARRIER LIM_LO0 LIM_LO1 LIM_LO2 LIM_LO3 LIM_LO4 LIM_LO5
+ LIM_HI0 LIM_HI1 LIM_HI2 LIM_HI3 LIM_HI4 LIM_HI5 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 PASS

* INPUT BRIDGE
AIN [CLK TEST CARRIER LIM_LO5 LIM_LO4 LIM_LO3 LIM_LO2 LIM_LO1 LIM_LO0
+ LIM_HI5 LIM_HI4 LIM_HI3 LIM_HI2 LIM_HI1 LIM_HI0]
+ [d_clk d_test d_carrier d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* CONTROLLER
* The Icarus shim maps each vector port most significant bit first, so the
* digital nets are listed from bit 5 down.
ACORE [d_clk d_test d_carrier d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_pass] null ctrl_core
.model ctrl_core d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/asdm_ctrl.vvp"]
+ delay=400p) $ clock to output of a sky130hd flip-flop

* OUTPUT BRIDGE
AOUT [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_pass]
+ [CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 PASS] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=300p t_fall=300p)

* INPUT LOAD
CCLK CLK VSS 2f $ one flip-flop clock pin and its wire
CTEST TEST VSS 2f
CCARRIER CARRIER VSS 2f
.ends
