* ============================================================================
* voltages.sp  a conversion after a warm-up, every node voltage kept
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 vin=0.85 coarse=0 trim=7

* Supplies, input and control
vdda    vdda 0 pwl(0 0 200n {vdd})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vin     vin_source 0 {vin}
vrst    rst_a 0 pwl(0 0 1u 0 1.0002u {vdd_logic})
venable enable_a 0 {vdd_logic}
vrange  range_a 0 {coarse*vdd_logic}

.include converter_harness.spice

* Every node is kept because the listing needs the terminals of every hv
* device. The binary raw file is about 0.5 GB and stays in the run folder.
.control
set xtrtol=7
save all
tran 1n 7.1u
write voltages.raw
let vdda_top = vecmax(v(vdda))
print vdda_top
.endc
.end
