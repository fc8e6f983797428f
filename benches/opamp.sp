* ============================================================================
* opamp.sp  integrator amplifier in reset: loop gain and supply rejection
* ============================================================================
.param vdd=3.3 vdd_logic=1.2

* Supplies and reference
vdda    vdda 0 dc {vdd} ac 0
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

* ramp_gen, opened at the inverting input
xbias       vdda 0 nb nc pb pc bias
xintegrator vdda 0 vref vstart n out reset_h reset_h_b coarse_h coarse_h_b integrator
vprobe      inn n dc 0 ac 0
xopamp      vdda 0 vstart inn out nb nc pb pc opamp

* Next stage
xcompare    vdda vdd 0 out vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold       vhold 0 0.85

.control
set wr_singlescale
set wr_vecnames
op
let reset_offset_mv = 1000 * (v(out) - v(n))
print reset_offset_mv

* Loop gain
alter vprobe acmag=1
ac dec 20 0.1 1g
let n_re = real(v(n))
let n_im = imag(v(n))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
wrdata loop.dat n_re n_im inn_re inn_im

* Supply rejection, loop closed
alter vprobe acmag=0
alter vdda acmag=1
ac dec 20 10 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
let vdda_re = real(v(vdda))
let vdda_im = imag(v(vdda))
wrdata supply.dat out_re out_im vdda_re vdda_im
.endc
.end
