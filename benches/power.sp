* ============================================================================
* power.sp  converter with its control logic as kit cells on transistors
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 vin=0.85 trim=7

* Supplies ramp up, then RST_N is released. The clock starts with the release,
* since every edge costs time steps in the 1,800 logic transistors.
vdda    vdda 0 pwl(0 0 200n {vdd})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vref    vref_source 0 1.2
rref    vref_source vref 100
vin     vin_source 0 {vin}
rin     vin_source vin 500
vclock  clk    0 pulse(0 {vdd_logic} 505n 200p 200p 4.8n 10n)
vrst    rst_n  0 pwl(0 0 500n 0 500.2n {vdd_logic})
venable enable 0 pwl(0 0 200n {vdd_logic})
vrange  range  0 0

* Control logic from synthesis
xlogic  clk coarse_l code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
+       comp enable over range reset_l rst_n sample_l valid vdd 0 ramp_ctrl
.include ../build/ramp_ctrl/ramp_ctrl.cdl

* Kit buffers between the logic and the macro
xbuf_sample sample sample_l vdd 0 sg13g2_buf_1
xbuf_reset  reset  reset_l  vdd 0 sg13g2_buf_1
xbuf_coarse coarse coarse_l vdd 0 sg13g2_buf_1

* Converter
xdut vdda vdd 0 vin vref sample reset coarse comp trim3 trim2 trim1 trim0 tumble_ramp
.include trim_bits.spice
.include ../spice/tumble_ramp.spice

* A warm-up conversion from 0.545 us, then one whole conversion from 3.545 us,
* averaged over 300 cycles. A 1% average needs no more than reltol=1e-3, which
* halves the run with 1,800 logic devices. Gear at that tolerance reads the
* 1.2 V rail 11% low, and trapezoidal integration keeps it within 4% of a run
* at 1e-4.
.options reltol=1e-3 method=trap
.save i(vdda) i(vlogic) v(vdda) v(vdd)
.tran 1n 6.65u
.meas tran ivdda_avg avg i(vdda)   from=3.6u to=6.6u
.meas tran ivdd_avg  avg i(vlogic) from=3.6u to=6.6u
.meas tran vdda_avg  avg v(vdda)   from=3.6u to=6.6u
.meas tran vdd_avg   avg v(vdd)    from=3.6u to=6.6u
.end
