* ============================================================================
* slope.sp  fine and coarse ramps of ramp_gen
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 trim=7

* Supplies and reference
vdda    vdda 0 {vdd}
vlogic  vdd  0 {vdd_logic}
vref    vref_source 0 1.2
rref    vref_source vref 100

* Fine ramp from 1 us, coarse ramp from 5 us
vreset  reset_in  0 pwl(0 {vdd_logic} 1u {vdd_logic} 1.0002u 0 4u 0 4.0002u {vdd_logic} 5u {vdd_logic} 5.0002u 0)
vcoarse coarse_in 0 pwl(0 0 4.2u 0 4.2002u {vdd_logic})
xbuf_reset  reset_l  reset_in  vdd 0 sg13g2_buf_1
xbuf_coarse coarse_l coarse_in vdd 0 sg13g2_buf_1
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up

* Ramp generator and its load
xbias   vdda 0 nb nc pb pc bias
xramp   vdda 0 vref reset_h reset_h_b coarse_h coarse_h_b ramp nb nc pb pc vdd trim3 trim2 trim1 trim0 ramp_gen
.include trim_bits.spice
xcompare vdda vdd 0 ramp vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold   vhold 0 1.6

.include ../spice/ramp_gen.spice

.control
set wr_singlescale
set wr_vecnames
save v(ramp) v(reset_l) v(coarse_l)
tran 2n 8u
let reset = v(reset_l)
let coarse = v(coarse_l)
wrdata slope.dat v(ramp) reset coarse
.endc
.end
