* ============================================================================
* power_logic.sp  supply current of ramp_ctrl's gates on transistors
* ============================================================================
* Written into the run folder by benches/power_bench.py, which fills in the
* gate netlist and COMP's edges, taken from the converter run.

.include header.spice
.include cells.spice
.include {gates}

* The logic alone on its rail, the kit buffers that it drives on another.
* Supplies ramp up, then RST_N is released, and the clock starts with the
* release since every edge costs time steps in the 1,800 logic transistors.
* The flops reset while RST_N is low, so the supplies need only 20 ns and the
* release 20 ns more.
vlogic  vdd       0 pwl(0 0 20n {vdd_logic})
vloads  vdd_loads 0 pwl(0 0 20n {vdd_logic})
vclock  clk    0 pulse(0 {vdd_logic} 45n 200p 200p 4.8n 10n)
vrst    rst_n  0 pwl(0 0 40n 0 40.2n {vdd_logic})
venable enable 0 pwl(0 0 20n {vdd_logic})
vrange  range  0 0
vcomp   comp   0 pwl(0 0 {comp_rise} 0 {comp_rise_end} {vdd_logic} {comp_fall} {vdd_logic} {comp_fall_end} 0)

* Control logic from synthesis and its loads
xlogic  clk coarse_l code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
+       comp enable over range reset_l rst_n sample_l valid vdd 0 ramp_ctrl
xbuf_sample sample sample_l vdd_loads 0 sg13g2_buf_1
xbuf_reset  reset  reset_l  vdd_loads 0 sg13g2_buf_1
xbuf_coarse coarse coarse_l vdd_loads 0 sg13g2_buf_1

* One whole conversion from 0.085 us, averaged over 300 cycles from 0.14 us. A
* 1% average needs no more than reltol=1e-3, which halves the run. Gear at
* that tolerance reads the rail 11% low. Plain trapezoidal integration rang on
* the inverter after the trip flop until the step fell below its minimum, so
* xmu=0.4 damps it. It read 72.4 uA in 624 CPU seconds, and gear at 1e-4
* 71.5 uA in 1,602.
.options reltol=1e-3 method=trap xmu=0.4

.control
set num_threads=1
save i(vlogic) v(vdd)
tran 1n 3.19u
meas tran ivdd_avg avg i(vlogic) from=0.14u to=3.14u
meas tran vdd_avg  avg v(vdd)    from=0.14u to=3.14u
echo logic done
.endc
.end
