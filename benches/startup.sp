* ============================================================================
* startup.sp  bias and ramp_gen from a VDDA ramp, RESET held high
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 ramp_us=1 trim=7 steady=0 hold_us=8

* Run length and largest step. A 100 us ramp is taken in steps of up to 20 ns
* to save time, which at slow left every final value as it was with 5 ns steps.
.csparam stop={ramp_us*1u + hold_us*1u}
.csparam largest={max(5n, ramp_us*0.2n)}

* VDDA ramp, or held at the corner's value for the settled reference
vdda    vdda 0 pwl(0 {steady*vdd} {ramp_us*1u} {vdd})
vmeter  vdda vdda_bias 0
vamp    vdda vdda_amp  0
vlogic  vdd  0 {vdd_logic}
vref    vref_source 0 1.2
rref    vref_source vref 100

* Reset, fine range
vreset  reset_in  0 {vdd_logic}
vcoarse coarse_in 0 0
xbuf_reset  reset_l  reset_in  vdd 0 sg13g2_buf_1
xbuf_coarse coarse_l coarse_in vdd 0 sg13g2_buf_1
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up

* Bias and ramp generator with their load
xbias   vdda_bias 0 nb nc pb pc bias
xramp   vdda_amp 0 vref reset_h reset_h_b coarse_h coarse_h_b ramp nb nc pb pc vdd trim3 trim2 trim1 trim0 ramp_gen
.include trim_bits.spice
xcompare vdda vdd 0 ramp vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold   vhold 0 0.85

.include ../spice/ramp_gen.spice

* R19 alone at the corner. Its drop in the amplifier gives the current of the
* dummy stage's half-size copy (M19, M21, M20), because extracted devices are
* renumbered and cannot be probed by name.
vr19    r19_top 0 1
xr19    r19_top 0 0 rppd w=1u l=360u m=1 b=0

* Reference starts live. A failed operating point falls back to a transient
* one, which can land in the dead state, so the measure checks it too.
.nodeset v(xramp.xopamp.vg12)=0.7 v(xramp.xopamp.vc14)={vdd-1.5}


* KLU solver, as in the converter testbench
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(ramp) i(vmeter) i(vamp) i(vr19) v(xramp.vstart) v(xramp.xopamp.vg12) v(xramp.xopamp.s19)

* Settled reference from a long transient at steady VDDA
alterparam steady=1
reset
tran 100n 20u
let ibias = i(vmeter)
let iamp = i(vamp)
let out = v(ramp)
let vstart = v(xramp.vstart)
let vg12 = v(xramp.xopamp.vg12)
let dummy = (v(vdda) - v(xramp.xopamp.s19)) * -i(vr19)
wrdata settled.dat v(vdda) ibias iamp out vstart vg12 dummy

* Start-up from the VDDA ramp
alterparam steady=0
reset
tran 5n $&stop 0 $&largest
let ibias = i(vmeter)
let iamp = i(vamp)
let out = v(ramp)
let vstart = v(xramp.vstart)
let vg12 = v(xramp.xopamp.vg12)
let dummy = (v(vdda) - v(xramp.xopamp.s19)) * -i(vr19)
wrdata startup.dat v(vdda) ibias iamp out vstart vg12 dummy
.endc
.end
