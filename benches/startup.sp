* ============================================================================
* startup.sp  bias and ramp_gen from a VDDA ramp, RESET held high
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 ramp_us=1 trim=7

* VDDA ramp, the bias and the amplifier fed through their own meters
vdda    vdda 0 pwl(0 0 {ramp_us*1u} {vdd})
vmeter  vdda vdda_bias 0
vamp    vdda vdda_amp  0
vlogic  vdd  0 {vdd_logic}
vref    vref_source 0 1.2
rref    vref_source vref 100

* Reset, fine range
vreset  reset_in  0 {vdd_logic}
vcoarse coarse_in 0 0
xbuf_reset  reset_l  reset_in  vdd 0 sg13g2_buf_1
xbuf_coarse coarse_l coarse_in vdd 0 sg13g2_buf_1
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up

* Bias and ramp generator with their load
xbias   vdda_bias 0 nb nc pb pc bias
xramp   vdda_amp 0 vref reset_h reset_h_b coarse_h coarse_h_b ramp nb nc pb pc vdd trim3 trim2 trim1 trim0 ramp_gen
.include trim_bits.spice
xcompare vdda vdd 0 ramp vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold   vhold 0 0.85

.include ../spice/ramp_gen.spice

.tran 5n {ramp_us*1u + 20u}

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(ramp) i(vmeter) i(vamp)
run
let ibias = i(vmeter)
let iamp = i(vamp)
let out = v(ramp)
wrdata startup.dat v(vdda) ibias iamp out
.endc
.end
