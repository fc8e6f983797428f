* ============================================================================
* power_converter.sp  supply currents of the macro, ramp_ctrl in Icarus
* ============================================================================
* Written into the run folder by benches/power_bench.py, which fills in the
* logic rail's mid-level.

.include header.spice
.include cells.spice
.param vin=0.85 coarse=0 trim=7

* Supplies, input and control. A warm-up conversion from 1.045 us, then the
* measured one from 4.045 us, averaged over 300 cycles from 4.1 us.
vdda    vdda 0 pwl(0 0 200n {vdd})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 {vin}
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 {vdd_logic}
vrange  range_a 0 0

.include converter_harness.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save i(vdda) i(vlogic) v(vdda) v(vdd) v(reset) v(comp)
tran 1n 7.1u
meas tran ivdda_avg avg i(vdda)   from=4.1u to=7.1u
meas tran ivdd_avg  avg i(vlogic) from=4.1u to=7.1u
meas tran vdda_avg  avg v(vdda)   from=4.1u to=7.1u
meas tran vdd_avg   avg v(vdd)    from=4.1u to=7.1u
wrdata converter.dat v(reset) v(comp)
echo converter done
.endc
.end
