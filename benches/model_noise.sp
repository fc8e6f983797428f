* ============================================================================
* model_noise.sp  noise of the ramp, comparator, hold and rppd
* ============================================================================
* Written into the run folder by model/model_bench.py, which fills in the
* fields in braces. Four separate circuits share the supplies, and each noise
* analysis reads the output of one of them.

.include header.spice
.include cells.spice
.param trim={trim_code} level={input_level}

* Supplies and reference
vdda    vdda 0 {vdd}
vlogic  vdd  0 {vdd_logic}
vref    vref_source 0 dc 1.2 ac 1
rref    vref_source vref 100

* ----------------------------------------------------------------------------
* Lone rppd unit of R_int
* ----------------------------------------------------------------------------
iprobe  0 lone dc 1n ac 1
xlone   lone 0 0 rppd w=1e-6 l=46.39e-6 b=3

* ----------------------------------------------------------------------------
* Hold capacitor tracking the input through 500 Ohm
* ----------------------------------------------------------------------------
vin         vin_source 0 dc {level} ac 1
rin         vin_source vin 500
vsample     sample_l 0 {vdd_logic}
xsample_up  vdda vdd 0 sample_l sample_h sample_h_b level_up
xsample     vdda 0 vin vhold sample_h sample_h_b sample_hold

* ----------------------------------------------------------------------------
* Ramp generator integrating, fine range, with the comparator as its load
* ----------------------------------------------------------------------------
* The inductor holds OUT at the input level at DC and is open above a few
* microhertz, so the noise analysis sees the integrating connection.
vreset      reset_l 0 0
vcoarse     coarse_l 0 0
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up
xbias       vdda 0 nb nc pb pc bias
xintegrator vdda 0 vref vstart n out reset_h reset_h_b coarse_h coarse_h_b vdd trim3 trim2 trim1 trim0 integrator
xopamp      vdda 0 vstart n out nb nc pb pc opamp
.include trim_bits.spice
lservo      out servo 1e9
vservo      servo servo_r dc {servo_v}
rservo      servo_r n 1
xload       vdda vdd 0 out load_hold reset_h reset_h_b load_comp nb nc pb pc comparator
vload_hold  load_hold 0 {level}

* ----------------------------------------------------------------------------
* Comparator at the input level, decision stage held in reset
* ----------------------------------------------------------------------------
vcomp_reset  comp_reset_l 0 {vdd_logic}
xcomp_up     vdda vdd 0 comp_reset_l comp_reset_h comp_reset_h_b level_up
xcomp_bias   vdda 0 cnb cnc cpb cpc bias
xcomp        vdda vdd 0 comp_inp comp_inn comp_reset_h comp_reset_h_b comp_out cnb cnc cpb cpc comparator
vcomp_inp    comp_inp 0 dc {level} ac 1
vcomp_inn    comp_inn 0 dc {level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option sparse

op
let lone_ohm = v(lone)/1n
let ramp_out_v = v(out)
let hold_v = v(vhold)
print lone_ohm ramp_out_v hold_v

noise v(lone) iprobe dec 10 1k 100meg
setplot noise1
wrdata noise_lone.dat onoise_spectrum

noise v(vhold) vin dec 20 1 100g
setplot noise3
wrdata noise_hold.dat onoise_spectrum

noise v(out) vref dec 20 1 1g
setplot noise5
wrdata noise_ramp.dat onoise_spectrum

noise v(xcomp.p1,xcomp.p2) vcomp_inp dec 20 1 10g
setplot noise7
wrdata noise_comp.dat onoise_spectrum inoise_spectrum
echo noise done
.endc
.end
