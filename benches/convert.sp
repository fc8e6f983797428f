* ============================================================================
* convert.sp  conversions of 0.65, 0.85 and 1.05 V after a warm-up
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 coarse=0 trim=7

* Supplies, input and control. Conversions start at 1.045 us and every 3 us
* after, the first a warm-up at 0.65 V. VIN steps one cycle after the
* counting window of the conversion before has closed.
vdda    vdda 0 pwl(0 0 200n {vdd})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 pwl(0 0.65 6.975u 0.65 6.976u 0.85 9.975u 0.85 9.976u 1.05)
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 {vdd_logic}
vrange  range_a 0 {coarse*vdd_logic}

.include converter_harness.spice

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 1n 13.1u
wrdata convert.dat v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
