* ============================================================================
* adc.sp  one conversion of vin
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 vin=0.85 coarse=0 trim=7

* Supplies, input and control
vdda    vdda 0 pwl(0 0 200n {vdd})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 {vin}
vclock  clk_a 0 pulse(0 {vdd_logic} 5n 200p 200p 4.8n 10n)
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 {vdd_logic}
vrange  range_a 0 {coarse*vdd_logic}

.include converter_harness.spice

.control
set wr_singlescale
set wr_vecnames
save v(reset) v(comp) v(valid) v(over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(xdut.vhold)
tran 0.1n 4.25u
wrdata adc.dat v(reset) v(comp) v(valid) v(over) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(xdut.vhold)
.endc
.end
