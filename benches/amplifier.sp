* ============================================================================
* amplifier.sp  drawn amplifier as a follower in ramp reset: supply rejection
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 trim=7

* Supplies and reference
vdda    vdda 0 dc {vdd} ac 1
vlogic  vdd  0 {vdd_logic}
vref    vref_source 0 1.2
rref    vref_source vref 100

* Control held in reset, fine range
vreset  reset_in  0 {vdd_logic}
vcoarse coarse_in 0 0
xbuf_reset  reset_l  reset_in  vdd 0 sg13g2_buf_1
xbuf_coarse coarse_l coarse_in vdd 0 sg13g2_buf_1
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up

* Amplifier in its integrator, fed by the bias cell
xbias       vdda 0 nb nc pb pc bias
xintegrator vdda 0 vref vstart n out reset_h reset_h_b coarse_h coarse_h_b
+           vdd trim3 trim2 trim1 trim0 integrator
.include trim_bits.spice
xopamp      vdda 0 vstart n out nb nc pb pc opamp

* Next stage
xcompare    vdda vdd 0 out vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold       vhold 0 0.85

* Leaf cells that stay schematic here
.include ../build/xschem/bias.spice
.include ../build/xschem/integrator.spice
.include ../build/xschem/level_up.spice
.include ../build/xschem/comparator.spice


* KLU solver, as in the converter testbench
.options klu

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 10 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
let vdda_re = real(v(vdda))
let vdda_im = imag(v(vdda))
wrdata supply.dat out_re out_im vdda_re vdda_im
.endc
.end
