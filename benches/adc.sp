* ============================================================================
* adc.sp  one conversion of vin after a warm-up conversion
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 vin=0.85 coarse=0 trim=7

* Supplies, input and control. RST_N is released between clock edges, so the
* warm-up conversion starts at 1.045 us and the measured one at 4.045 us.
vdda    vdda 0 pwl(0 0 200n {vdd})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 {vin}
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 {vdd_logic}
vrange  range_a 0 {coarse*vdd_logic}

.include converter_harness.spice

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(reset) v(comp) v(valid) v(over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(xdut.vhold)
tran 1n 7.1u
wrdata adc.dat v(reset) v(comp) v(valid) v(over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(xdut.vhold)
.endc
.end
