* ============================================================================
* model_adc.sp  one transistor conversion beside the model, after a warm-up
* ============================================================================
* Written into the run folder by model/model_bench.py with the converter
* testbench, whose $ROOT and macro paths it fills in.

.include header.spice
.include cells.spice
.param vin={input_level} coarse=0 trim={trim_code}

* Supplies, input and control
vdda    vdda 0 pwl(0 0 200n {vdd})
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
save v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 1n 7.1u
wrdata adc.dat v(reset) v(comp) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
echo conversion done
.endc
.end
