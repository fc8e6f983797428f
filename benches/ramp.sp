* ============================================================================
* ramp.sp  drawn integrator: fine and coarse ramps for the slope ratio
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 trim=7

* Supplies and reference
vdda    vdda 0 {vdd}
vlogic  vdd  0 {vdd_logic}
vref    vref_source 0 1.2
rref    vref_source vref 100

* Fine ramp from 0.2 us, coarse ramp from 3.6 us, as in the slope bench's
* mismatch samples. The coarse ramp runs 1.5 us, so that it passes 1.0 V at
* slow even at four fifths of its slope, which the fault c2_unit_plate leaves.
vreset  reset_in  0 pwl(0 {vdd_logic} 0.2u {vdd_logic} 0.2002u 0 2.6u 0 2.6002u {vdd_logic} 3.6u {vdd_logic} 3.6002u 0)
vcoarse coarse_in 0 pwl(0 0 2.8u 0 2.8002u {vdd_logic})
xbuf_reset  reset_l  reset_in  vdd 0 sg13g2_buf_1
xbuf_coarse coarse_l coarse_in vdd 0 sg13g2_buf_1
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up

* Drawn integrator with the amplifier, fed by the bias cell
xbias       vdda 0 nb nc pb pc bias
xintegrator vdda 0 vref vstart n ramp reset_h reset_h_b coarse_h coarse_h_b
+           vdd trim3 trim2 trim1 trim0 integrator
.include trim_bits.spice
xopamp      vdda 0 vstart n ramp nb nc pb pc opamp

* Next stage
xcompare    vdda vdd 0 ramp vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold       vhold 0 1.6

* Leaf cells that this configuration does not list
.include ../build/xschem/opamp.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/level_up.spice
.include ../build/xschem/comparator.spice


* KLU solver, as in the converter testbench
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(reset_l) v(coarse_l)
tran 5n 5.1u
let reset = v(reset_l)
let coarse = v(coarse_l)
wrdata ramp.dat v(ramp) reset coarse
.endc
.end
