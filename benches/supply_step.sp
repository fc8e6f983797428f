* ============================================================================
* supply_step.sp  VDDA step from 3.0 to 3.6 V during a conversion of 0.85 V
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 step_ns=1420 trim=7

* ENABLE drops at 1.2 us, during the first sampling phase, so that VHOLD is
* charged and the bias has recovered from that edge before the reference
* conversion. Each conversion starts at the third clock edge after ENABLE
* rises (2.205 us and 6.305 us), two synchroniser stages and the start cycle.
.param second_start=6.325u

* Supplies, input and control
vdda    vdda 0 pwl(0 0 200n 3.0 {second_start + step_ns*1n} 3.0 {second_start + step_ns*1n + 100n} 3.6)
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 0.85
vclock  clk_a 0 pulse(0 {vdd_logic} 5n 200p 200p 4.8n 10n)
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 pwl(0 {vdd_logic} 1.2u {vdd_logic} 1.2002u 0 2.205u 0 2.2052u {vdd_logic}
+                      5.305u {vdd_logic} 5.3052u 0 6.305u 0 6.3052u {vdd_logic})
vrange  range_a 0 0

.include converter_harness.spice

.control
set wr_singlescale
set wr_vecnames
save v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(vdda) v(sample)
tran 0.2n 9.6u
wrdata supply_step.dat v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(vdda) v(sample)
.endc
.end
