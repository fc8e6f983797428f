* ============================================================================
* dummy_start.sp  amplifier dummy stage from a dead start and a VDDA dip
* ============================================================================
.param vdd=3.3 vdd_logic=1.2 trim=7

* VDDA held, then stepped to 3.0 V, dipped to 1.0 V and brought back
vdda    vdda 0 pwl(0 {vdd} 5u {vdd} 6u 3.0 10u 3.0 11u 1.0 21u 1.0 22u 3.0 45u 3.0)
vamp    vdda vdda_amp 0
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
xbias   vdda 0 nb nc pb pc bias
xramp   vdda_amp 0 vref reset_h reset_h_b coarse_h coarse_h_b ramp nb nc pb pc vdd trim3 trim2 trim1 trim0 ramp_gen
.include trim_bits.spice
xcompare vdda vdd 0 ramp vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold   vhold 0 0.85

.include ../spice/ramp_gen.spice

* Dead start of the dummy chain: its cascode gate at VDDA, its load gate at VSS
.nodeset v(xramp.xopamp.vc14)={vdd} v(xramp.xopamp.vg12)=0

.control
set wr_singlescale
set wr_vecnames
op
let op_vg12 = v(xramp.xopamp.vg12)
let op_vc14 = v(xramp.xopamp.vc14)
let op_kick = v(xramp.xopamp.st14)
let op_amp_ua = 1e6 * i(vamp)
let op_out = v(ramp)
print op_vg12 op_vc14 op_kick op_amp_ua op_out

save v(vdda) v(ramp) i(vamp) v(xramp.xopamp.vg12) v(xramp.xopamp.vc14) v(xramp.xopamp.st14)
tran 10n 45u
meas tran before_vg12 find v(xramp.xopamp.vg12) at=9.9u
meas tran after_vg12  find v(xramp.xopamp.vg12) at=44.9u
meas tran before_amp  find i(vamp) at=9.9u
meas tran after_amp   find i(vamp) at=44.9u
meas tran after_out   find v(ramp) at=44.9u
meas tran after_kick  find v(xramp.xopamp.st14) at=44.9u
let before_amp_ua = 1e6 * before_amp
let after_amp_ua = 1e6 * after_amp
print before_vg12 after_vg12 before_amp_ua after_amp_ua after_out after_kick
let iamp = i(vamp)
let vg12 = v(xramp.xopamp.vg12)
let vc14 = v(xramp.xopamp.vc14)
let kick = v(xramp.xopamp.st14)
wrdata dummy_start.dat v(vdda) v(ramp) iamp vg12 vc14 kick
.endc
.end
