* ============================================================================
* history.sp  back-to-back conversion against the first after a pause
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 vin=0.85 coarse=0 trim=7

* A warm-up conversion from 1.045 us and a back-to-back one from 4.045 us.
* ENABLE falls in cycle 297 of the second, after the edge that lets it finish
* with VALID, so the logic idles with RESET high. It rises 1 us later and the
* third conversion starts at 8.045 us, 1 us after the second ended. The run
* stops past the third trip, which is read from the trip times alone.
vdda    vdda 0 pwl(0 0 200n {vdd})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 {vin}
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 pwl(0 {vdd_logic} 7.02u {vdd_logic} 7.0202u 0 8.02u 0 8.0202u {vdd_logic})
vrange  range_a 0 {coarse*vdd_logic}

.include converter_harness.spice

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp)
tran 1n 10.245u
wrdata history.dat v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp)
.endc
.end
