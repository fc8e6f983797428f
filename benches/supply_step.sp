* ============================================================================
* supply_step.sp  VDDA step from 3.0 to 3.6 V during a conversion of 0.85 V
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 step_ns=1420

* The second conversion starts at the third clock edge after ENABLE rises
* at 5.105 us, two synchroniser stages and the start cycle.
.param second_start=5.125u

* Supplies, input and control
vdda    vdda 0 pwl(0 0 200n 3.0 {second_start + step_ns*1n} 3.0 {second_start + step_ns*1n + 100n} 3.6)
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 0.85
vclock  clk_a 0 pulse(0 {vdd_logic} 5n 200p 200p 4.8n 10n)
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 pwl(0 {vdd_logic} 4.105u {vdd_logic} 4.1052u 0 5.105u 0 5.1052u {vdd_logic})
vrange  range_a 0 0

.include converter_harness.spice

.control
set wr_singlescale
set wr_vecnames
save v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(vdda) v(sample)
tran 0.1n 8.4u
wrdata supply_step.dat v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(vdda) v(sample)
.endc
.end
