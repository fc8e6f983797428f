* ============================================================================
* supply_step.sp  VDDA step from 3.0 to 3.6 V during a conversion of 0.85 V
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 step_ns=1420 trim=7 coarse=0

* Three conversions back to back from 1.045 us: a warm-up, the reference and
* the stepped one, whose cycle 0 is the step's time origin. The run stops
* 2.2 us into the stepped conversion, past its trip at every corner, since the
* figure is read from the trip times and not from the CODE bus.
.param stepped_start=7.045u

* Supplies, input and control
vdda    vdda 0 pwl(0 0 200n 3.0 {stepped_start + step_ns*1n} 3.0 {stepped_start + step_ns*1n + 100n} 3.6)
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 0.85
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 {vdd_logic}
vrange  range_a 0 {coarse*vdd_logic}

.include converter_harness.spice

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(vdda) v(sample)
tran 1n 9.245u
wrdata supply_step.dat v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(vdda) v(sample)
.endc
.end
