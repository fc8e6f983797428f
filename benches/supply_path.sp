* ============================================================================
* supply_path.sp  VDDA to OUT in the integrating connection, and its entries
* ============================================================================
* Written into the run folder by benches/supply_path.py, which fills in the
* range and the cells, in which every element that touches OUT, N or X reaches
* it through a 0 V source of its own. The first sweep gives the supply gain.
* The second holds OUT, N and X at AC ground and reads each source, so each
* element's current into the ramp is seen apart from the loop.

.include header.spice
.include cells.spice
.param coarse={coarse} trim=7

* Supplies, reference and control
vdda    vdda 0 dc {vdd} ac 1
vlogic  vdd  0 {vdd_logic}
vref    vref_source 0 1.2
rref    vref_source vref 100
vreset  reset_in  0 0
vcoarse coarse_in 0 {coarse*vdd_logic}
xbuf_reset  reset_l  reset_in  vdd 0 sg13g2_buf_1
xbuf_coarse coarse_l coarse_in vdd 0 sg13g2_buf_1
xreset_up   vdda vdd 0 reset_l  reset_h  reset_h_b  level_up
xcoarse_up  vdda vdd 0 coarse_l coarse_h coarse_h_b level_up

* ramp_gen in its integrating connection, OUT held near 0.85 V at DC
xbias       vdda 0 nb nc pb pc bias
xintegrator vdda 0 vref vstart n out reset_h reset_h_b coarse_h coarse_h_b vdd trim3 trim2 trim1 trim0 integrator
.include trim_bits.spice
xopamp      vdda 0 vstart n out nb nc pb pc opamp
lservo      out servo 1e9
vservo      servo servo_r dc {0.26 + coarse*0.25}
rservo      servo_r n 1
xcompare    vdda vdd 0 out vhold reset_h reset_h_b comp nb nc pb pc comparator
vhold       vhold 0 0.85

* AC ground on OUT and N for the second sweep; X is held inside the integrator
chold_out   out 0 1e-15
chold_n     n   0 1e-15

* Without a shunt on every node the operating point failed at some corners
* and ngspice went on from a state that breaks the servo. 1 TOhm is far
* below every node's admittance at 1 MHz.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let servo_error = v(out) - v(n) - @vservo[dc]
print servo_error
ac dec 20 1meg 1g
wrdata supply_gain.dat v(out)
alter chold_out 1
alter chold_n 1
alter c.xintegrator.chold_x 1
op
let servo_error = v(out) - v(n) - @vservo[dc]
print servo_error
ac dec 20 1meg 1g
wrdata entries.dat {entries}
echo supply path done
.endc
.end
