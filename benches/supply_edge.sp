* ============================================================================
* supply_edge.sp  1 ns VDDA edges shortly before the trip of 0.85 V
* ============================================================================
* Written into the run folder by benches/supply_edge.py, which fills in the
* rail's edges, the range and the stop time. The first conversion is a
* warm-up, the second the clean reference, and each later one takes one edge.

.include header.spice
.include cells.spice
.param vin=0.85 coarse={coarse} trim=7

* Supplies, input and control
vdda    vdda 0 pwl(0 0 200n {vdd}{vdda_edges})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 {vin}
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 {vdd_logic}
vrange  range_a 0 {coarse*vdd_logic}

.include converter_harness.spice

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(vdda)
tran 1n {stop}
wrdata supply_edge.dat v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xdut.ramp) v(vdda)
echo edges done
.endc
.end
