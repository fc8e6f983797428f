* ============================================================================
* model_blocks.sp  block runs of the converter model
* ============================================================================
* Written into the run folder by model/model_bench.py, which fills in the
* fields in braces: the trim code, the range, the input steps and the end.

.include header.spice
.include cells.spice
.param trim={trim_code} coarse={coarse_level}

* Supplies and reference
vdda    vdda 0 pwl(0 0 200n {vdd})
vlogic  vdd  0 pwl(0 0 200n {vdd_logic})
vref    vref_source 0 1.2
rref    vref_source vref 100

* One input level a conversion, stepped at the start of sampling
vin     vin_source 0 pwl({vin_steps})
rin     vin_source vin 500

* Controls as ramp_ctrl drives them: 300 cycles of 10 ns from 1 us, SAMPLE
* falling at cycle 32, RESET low from cycle 34 to 292, with the 200 ps edges of
* the converter testbench's logic bridges
vsample sample_a 0 pulse(0 {vdd_logic} 1u 200p 200p 319.8n 3u)
vreset  reset_a  0 pulse({vdd_logic} 0 1.34u 200p 200p 2579.8n 3u)
vrange  coarse_a 0 {coarse*vdd_logic}

* Kit buffers between the logic and the macro
xbuf_sample sample sample_a vdd 0 sg13g2_buf_1
xbuf_reset  reset  reset_a  vdd 0 sg13g2_buf_1
xbuf_coarse coarse coarse_a vdd 0 sg13g2_buf_1
xbuf_comp   comp_l comp     vdd 0 sg13g2_buf_1

* Converter
xdut vdda vdd 0 vin vref sample reset coarse comp trim3 trim2 trim1 trim0 tumble_ramp
.include trim_bits.spice
.include {tumble_ramp}


* KLU solver, as in the converter testbench
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A 5 ns print step moved the model's trip code at tt by 0.011 periods and its
* ramp bend at 0.6 V by 0.009 LSB from a 2 ns step, and took 28% off the run.
save v(vin_source) v(reset_a) v(reset) v(comp) v(comp_l) v(xdut.ramp) v(xdut.vhold)
tran 5n {stop}
let vin = v(vin_source)
let reset_logic = v(reset_a)
let reset = v(reset)
let comp = v(comp)
let comp_logic = v(comp_l)
let ramp = v(xdut.ramp)
let vhold = v(xdut.vhold)
wrdata blocks.dat vin reset_logic reset comp comp_logic ramp vhold
echo blocks done
.endc
.end
