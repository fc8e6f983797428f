* ============================================================================
* opamp.sp  integrator amplifier: loops, supply, step, headroom
* ============================================================================
* Written into the run folder by benches/opamp_bench.py, which fills in
* header.spice, cells.spice (the amplifier with a loop probe at the gate of
* M15), the logic level in {logic} and the output-device vectors in {margins}.
* Mismatch samples run only its operating point and supply rejection.

.include header.spice
.include cells.spice
.param reset_level={vdd_logic} ramp_at=1 coarse_level=0 step_v=0.02
.param servo_v=0 servo_r=1e15 tian_v=0 tian_i=0 trim=7

* Supplies and reference
vdda    vdda 0 dc {vdd} ac 0
vlogic  vdd  0 {vdd_logic}
vref    vref_source 0 1.2
rref    vref_source vref 100

* Control: reset and range from parameters, RESET falling at ramp_at
vreset  reset_in  0 pwl(0 {reset_level} {ramp_at} {reset_level} {ramp_at+0.2n} 0)
vcoarse coarse_in 0 {coarse_level}
xbuf_reset  reset_l  reset_in  vdd 0 sg13g2_buf_1
xbuf_coarse coarse_l coarse_in vdd 0 sg13g2_buf_1
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up

* ramp_gen, opened at the inverting input
xbias       vdda 0 nb nc pb pc bias
xintegrator vdda 0 vref vstart n out reset_h reset_h_b coarse_h coarse_h_b
+           vdd trim3 trim2 trim1 trim0 integrator
.include trim_bits.spice
vprobe      inn nmid dc 0 ac 0 pulse(0 {step_v} 100n 1n 1n 500n 1)
voffset     nmid n dc 0
xopamp      vdda 0 vstart inn out nb nc pb pc opamp

* DC servo for the integrating connection, which holds OUT at N plus servo_v
* and is open above a few hertz. servo_r takes it out elsewhere, because the
* bare inductor stops a transient at its first step.
lservo      out servo 1e9
vservo      servo servo_r dc {servo_v}
rservo      servo_r n {servo_r}

* Next stage
xcompare    vdda vdd 0 out vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold       vhold 0 0.85


* KLU solver, as in the converter testbench
.options klu

.control
set wr_singlescale
set wr_vecnames

* Follower in reset
op
let reset_offset_mv = 1000 * (v(out) - v(n))
let out_low = 0.58
let offset_low = v(vstart) - out_low
set offset_low_v = $&offset_low
print reset_offset_mv

* Supply rejection, loop closed
alter vdda acmag=1
ac dec 20 10 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
let vdda_re = real(v(vdda))
let vdda_im = imag(v(vdda))
wrdata supply.dat out_re out_im vdda_re vdda_im
alter vdda acmag=0

* Loops, headroom and transients, which mismatch samples leave out
* Headroom at the lowest output
alter voffset dc = $offset_low_v
op
wrdata margins_low.dat {margins}
alter voffset dc = 0

* Loop gain at the inverting input
alter vprobe acmag=1
ac dec 20 0.1 1g
let nmid_re = real(v(nmid))
let nmid_im = imag(v(nmid))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
wrdata loop.dat nmid_re nmid_im inn_re inn_im
alter vprobe acmag=0

* Loop at the gate of M15, voltage then current injection
alterparam tian_v=1
reset
ac dec 20 1k 1g
let probe_a_re = real(v(xopamp.n5))
let probe_a_im = imag(v(xopamp.n5))
let probe_b_re = real(v(xopamp.n5g))
let probe_b_im = imag(v(xopamp.n5g))
wrdata tian_v.dat probe_a_re probe_a_im probe_b_re probe_b_im
alterparam tian_v=0
alterparam tian_i=1
reset
ac dec 20 1k 1g
let probe_i_re = real(i(v.xopamp.vtian))
let probe_i_im = imag(i(v.xopamp.vtian))
wrdata tian_i.dat probe_i_re probe_i_im
alterparam tian_i=0

* Integrating connection, fine range, OUT held near 0.85 V
alterparam reset_level=0
alterparam servo_v=0.26
alterparam servo_r=1
reset
op
alter vdda acmag=1
ac dec 20 1meg 300meg
let gain_re = real(v(out))
let gain_im = imag(v(out))
wrdata supply_ramp.dat gain_re gain_im
alter vdda acmag=0

* Follower step through the probe, back in reset
alterparam reset_level={logic}
alterparam servo_v=0
alterparam servo_r=1e15
reset
tran 0.2n 1.1u
wrdata step.dat v(out)

* Coarse ramp from reset, for the headroom at its top
alterparam coarse_level={logic}
alterparam ramp_at=2e-8
reset
save v(out) {margins}
tran 2n 2.7u
wrdata margins_ramp.dat v(out) {margins}
.endc
.end
