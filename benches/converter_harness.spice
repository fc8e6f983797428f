* ============================================================================
* converter_harness.spice  converter with its control logic in Icarus
* ============================================================================
* Expects the nodes vdda, vdd, vin_source, rst_a, enable_a, range_a and the
* parameter vdd_logic from the deck that includes it.

* KLU solves the extracted netlists about a quarter faster than Sparse 1.3
* and gave the same trip to 0.001 periods. The noise deck keeps Sparse,
* since KLU breaks .noise.
.options klu

* Reference and input through their source impedances
vref    vref_source 0 1.2
rref    vref_source vref 100
rin     vin_source vin 500

* 100 MHz clock, rising at 5 ns and every 10 ns after
* The clock feeds only ramp_ctrl's RTL here, so it is made as digital events.
* An analog pulse on a node that feeds only a bridge puts four breakpoints in
* every period and made each run 2.7 times as long.
vclock_control clock_control 0 0.5
aclock  clock_control clk_d clock
.model clock d_osc cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0
+                  rise_delay=1p fall_delay=1p

* Control logic
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ramp_ctrl/ramp_ctrl_cosim.vvp"]
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p
* The logic's outputs take 200 ps edges, as the clock did. With 100 ps edges
* the step into an edge at the fast corner fell below ngspice's minimum.
.model to_cells dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=200p t_fall=200p
.model to_meter dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=200p t_fall=200p
ainputs [rst_a enable_a range_a comp_l] [rst_n_d enable_d range_d comp_d] to_logic
alogic  [clk_d rst_n_d enable_d range_d comp_d] [sample_d reset_d coarse_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d over_d] ctrl
acells  [sample_d reset_d coarse_d] [sample_a reset_a coarse_a] to_cells
ameter  [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d over_d] [code7 code6 code5 code4 code3 code2 code1 code0 valid over] to_meter

* Kit buffers between the logic and the macro
xbuf_sample sample sample_a vdd 0 sg13g2_buf_1
xbuf_reset  reset  reset_a  vdd 0 sg13g2_buf_1
xbuf_coarse coarse coarse_a vdd 0 sg13g2_buf_1
xbuf_comp   comp_l comp     vdd 0 sg13g2_buf_1

* Converter
xdut vdda vdd 0 vin vref sample reset coarse comp trim3 trim2 trim1 trim0 tumble_ramp
.include trim_bits.spice
.include ../spice/tumble_ramp.spice
