* ============================================================================
* slope.sp  fine and coarse ramps of ramp_gen, and fine ramps at trim codes 0 and 15
* ============================================================================
* Written into the run folder by benches/slope_bench.py, which fills in the
* path of ramp_gen. Mismatch samples after the first run it without the ramps
* at codes 0 and 15.

.include header.spice
.include cells.spice
.param trim=7

* Supplies and reference
vdda    vdda 0 {vdd}
vlogic  vdd  0 {vdd_logic}
vref    vref_source 0 1.2
rref    vref_source vref 100

* Fine ramp from 0.2 us, coarse ramp 1 us after it ends. The operating point
* is the settled reset state, so the fine ramp needs no longer reset before
* it. Mismatch samples after the first end both ramps once they have passed
* 1.0 V at every corner, since only their slopes are read.
vreset  reset_in  0 pwl(0 {vdd_logic} 0.2u {vdd_logic} 0.2002u 0 {fine_end} 0 {{fine_end}+0.2n} {vdd_logic} {coarse_start} {vdd_logic} {{coarse_start}+0.2n} 0)
vcoarse coarse_in 0 pwl(0 0 {coarse_at} 0 {{coarse_at}+0.2n} {vdd_logic})
xbuf_reset  reset_l  reset_in  vdd 0 sg13g2_buf_1
xbuf_coarse coarse_l coarse_in vdd 0 sg13g2_buf_1
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up

* Ramp generator and its load
xbias   vdda 0 nb nc pb pc bias
xramp   vdda 0 vref reset_h reset_h_b coarse_h coarse_h_b ramp nb nc pb pc vdd trim3 trim2 trim1 trim0 ramp_gen
.include trim_bits.spice
xcompare vdda vdd 0 ramp vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold   vhold 0 1.6

.include {ramp_gen}

* The fine ramps at codes 0 and 15 run in the same session, so that a
* mismatch sample keeps its draw. RESET falls at 0.2 us in them too, and each
* run stops once the slowest corner's ramp has passed 0.8 V (code 0 at
* 0.24 V/us and code 15 at 0.15 V/us at slow). The deviation figures of all
* three codes are read from 0.60 V to 0.80 V (benches/measure.py,
* bench_slope). Every run prints at 5 ns, which moved the ratio at slow by
* less than 1e-4 from a 2 ns step and took a third off the run.

* KLU solver, as in the converter testbench
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(reset_l) v(coarse_l)
let logic = @vlogic[dc]
tran 5n {stop}
let reset = v(reset_l)
let coarse = v(coarse_l)
wrdata slope.dat v(ramp) reset coarse
destroy all

* Fine ramps at trim codes 0 and 15, which mismatch samples after the first leave out
alter @vreset[pwl] = [ 0 $&logic 0.2u $&logic 0.2002u 0 ]
foreach code 0 15
  let code = $code
  let volts = logic*(floor(code/8) - 2*floor(code/16))
  alter vtrim3 dc = $&volts
  let volts = logic*(floor(code/4) - 2*floor(code/8))
  alter vtrim2 dc = $&volts
  let volts = logic*(floor(code/2) - 2*floor(code/4))
  alter vtrim1 dc = $&volts
  let volts = logic*(code - 2*floor(code/2))
  alter vtrim0 dc = $&volts
  if code = 0
    tran 5n 1.25u
  else
    tran 5n 1.75u
  end
  let reset = v(reset_l)
  let coarse = v(coarse_l)
  set name = slope_trim{$code}.dat
  wrdata $name v(ramp) reset coarse
  destroy all
end
echo slope done
.endc
.end
