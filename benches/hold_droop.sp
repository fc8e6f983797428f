* ============================================================================
* hold_droop.sp  input falling during the hold of a conversion
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 vin=1.05 coarse=0 trim=7 drop=0.5

* Three back-to-back conversions of vin, starting at 1.045, 4.045 and 7.045 us.
* The first is a warm-up and is not read, the second holds vin still, and in
* the third the input falls by drop in 20 ns from 10 ns after SAMPLE falls at
* cycle 32 (7.366 us), once both level_up outputs have switched.
.param fall_start=7.376u

* Supplies, input and control
vdda    vdda 0 pwl(0 0 200n {vdd})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 pwl(0 {vin} {fall_start} {vin} {fall_start + 20n} {vin - drop})
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 {vdd_logic}
vrange  range_a 0 {coarse*vdd_logic}

.include converter_harness.spice

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vin) v(xdut.vhold)
tran 1n 10.1u
wrdata hold_droop.dat v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vin) v(xdut.vhold)
.endc
.end
