# tumble-ramp

tumble-ramp is an 8-bit single-slope ADC that reads a processor's supply rail for on-die telemetry, on IHP SG13G2. The input is sampled onto an 8 pF hold capacitor, a Miller integrator ramps up from VSTART, and a continuous-time comparator stops a 100 MHz counter when the ramp crosses the held input. One conversion takes 300 clock cycles (3.00 us). A range pin selects 0.6 to 1.1 V (fine) or 0.6 to 1.6 V (coarse), ranges that hold once the slope trim is set for the part: untrimmed, a part at the slow corners reads 255 from 1.067 V (fine) and 1.536 V (coarse). The integrator amplifier is a two-stage cascode op-amp with mirror biasing: a scaled dummy output stage and a dummy level shifter, driven from the diode-connected half of the input stage, set the cascode and load gates of the real output stage, which keeps the ramp's gain from the shared 3.3 V rail low. The code holds within 1 LSB under the VDDA steps that section 2 lists: 100 ns steps over the whole rail at five moments of a conversion, 1 ns edges of 300 mV in both directions, and 1 ns rises over the whole rail in the window before the trip.

The whole converter runs on transistors, and the amplifier and the integrator are drawn by script and simulated from their extracted layouts in every converter row. A 4-bit slope trim sets the integrator resistor, a Python model of errors and noise gives the linearity over the whole range from block runs at each corner, and the control logic has its own testbench and goes through the kit's OpenROAD flow. The datasheet is doc/datasheet.rst.

## 1. Block diagram

```
            VREF 1.2 V                                    VDDA 3.0-3.6 V
               |                                               |
          [rppd divider]--VSTART--+                    [bias: constant-gm,
               |                  |                     wide-swing, start-up]
               |              +---+----------------+          | NB NC PB PC
  VIN --[sample_hold]--VHOLD  |  integrator        |          v
          TG + 8 pF      |    |  R_int (rppd + rhigh) to VSS, opened in reset
                         |    |  5/4 R_int from OUT, closed in reset
                         |    |  C1 N-OUT, C2 N-X, COUT OUT-VSS, range and
                         |    |  reset switches, range gates filtered
                         |    +--[opamp: mirror-biased two-stage cascode]--RAMP
                         |                                                  |
                         +-----------------------------[comparator: preamp, latch,
                                                         last inverter on VDD]
                                                                            |
  SAMPLE RESET COARSE <--[3 x level_up 1.2 V to VDDA]<--+                 COMP
                                                        |                   |
                             [ramp_ctrl: SystemVerilog on sg13g2_stdcell, VDD 1.2 V,
                              a trip after three high COMP samples]
                              CLK 100 MHz, RST_N, ENABLE, RANGE -> CODE[7:0], VALID, OVER
```

The analog macro `tumble_ramp` has the ports below. Every logic signal is a 1.2 V level at its edge.

| Port | Direction | Description |
|---|---|---|
| VDDA | supply | 3.0 to 3.6 V analog rail |
| VDD | supply | 1.08 to 1.32 V logic rail |
| VSS | ground | one ground for the whole IP |
| VIN | in | rail under test, 0.6 to 1.1 V (fine) or 0.6 to 1.6 V (coarse) once TRIM is set for the part |
| VREF | in | 1.20 V reference, 4 uA |
| SAMPLE, RESET, COARSE | in | from ramp_ctrl, lifted to VDDA inside |
| TRIM[3:0] | in | static slope trim, R_int = (0.79 + 0.03 TRIM) times nominal, nominal code 7 |
| COMP | out | high once the ramp passes the held input |

## 2. Results

Every figure below comes from the CI run of commit 32c6130 in a fresh clone on 8 cores with the lock beside it (`.ci/run`, which calls `make test`), made on 2026-12-27; later commits change documents, the datasheet's generator and its tests, and the wrapping of one statement in benches/supply_edge.py. Each figure is the worst over the corners and samples that the row names. In the converter's configuration the amplifier and the integrator are simulated from their extracted layouts (C only), and the bias, the sample-and-hold, the comparator, the level shifters and the kit buffers from their schematics; the amplifier's and the integrator's own configurations simulate their own extracted cell with the other blocks on schematics. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 110 C, res and cap wcs), slow_cold (ss, 3.0 V, -20 C, wcs) and fast (ff, 3.6 V, -20 C, bcs). signoff prints "met on the schematic" for the converter's transistor rows because four blocks stay schematic. Their schematics give no MOS junction areas, so the kit's model computes them from W and the finger count, and they carry estimated wire loads (cap_cpara), while the extractions give the drawn cells' own junctions and wiring. Every row is judged before trim, at TRIM = 7. Every converter bench discards one warm-up conversion, so each figure comes from conversions run back to back. doc/datasheet.rst gives the same run in full, with its plots.

The converter's configuration, signoff/adc.toml, gave SIGNOFF PASS, with the rows in the table below.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| function_typ: code span 0.65 to 1.05 V | within 3% | 0.78% (coarse: 0.78%) | tt, fine | convert | transistors |
| function: headroom of the fine codes | at least 4 codes | 7 codes | slow_cold | convert | transistors |
| linearity_typ: 0.85 V code from the line | at most 1 LSB | 0 LSB in both ranges | tt | convert | transistors |
| linearity: same, fine range | at most 2 LSB | 0.40 LSB | slow_cold | convert | transistors |
| slope_ratio, 10 mismatch samples | 1.98 to 2.02 | 1.9953 to 1.9999 | slow, sample 8 | slope | transistors |
| supply_step: VDDA 3.0 to 3.6 V in 100 ns, five step times | at most 1 LSB | 0.71 LSB | slow, 1650 ns | supply_step | transistors |
| psrr at 1 kHz, 10 mismatch samples | at least 60 dB | 88.9 dB | slow, sample 4 | opamp | transistors |
| inl_model: INL at slow after trim, from 0.6 V | at most 1 LSB | 0.31 LSB (fine: 0.30) | slow, coarse | linearity | model |
| power while converting | at most 3 mW | 1.088 mW | tt | power | transistors |
| follower_pm in ramp reset | at least 60 deg | 65.6 deg | fast | opamp | transistors |
| startup after a VDDA ramp of 1 and 100 us | at most 5 us | 0.99 us | slow_cold, 1 us | startup | transistors |
| agreement: model against one conversion of 0.85 V, fine | at most 1 LSB | 1 code, with the fractional trips 0.014 LSB apart across a code edge (0 codes at the other corners) | slow_cold | agreement | model and transistors |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | logic | RTL in Icarus |
| flow_routed, flow_setup, flow_hold | 0, at least 0 ns | 0 violations, 4.718 ns setup, 0.139 ns hold | slow and fast Liberty | flow | OpenROAD |
| offset_sigma, stretch, in typical LSB | at most 2 LSB | 1.23 LSB | tt, 0.65 V, 10 samples | adc | transistors |
| noise, stretch, estimate from .noise | at most 0.5 LSB | 0.18 LSB | slow | noise | model |
| supply_edge (own row): 300 mV, 1 ns VDDA edges, rising and falling, 150, 50 and 10 ns before the trip of 0.85 V, fine | at most 1 LSB | 0.70 LSB | slow, 150 ns | supply_edge | transistors |
| supply_edge_full (own row): VDDA from 3.0 V to 3.6 V in 1 ns, half done 15, 20, 25, 30 and 35 ns before the trip of 0.85 V, and in 10 ns 30 ns before it, fine | at most 1 LSB | 0.82 LSB | fast, 15 ns | supply_edge | transistors |
| supply_edge_coarse (own row): the 300 mV edges in the coarse range | at most 1 LSB | 0.18 LSB | tt | supply_edge | transistors |
| supply_step_coarse (own row): supply_step in the coarse range, the step in sampling and across the trip | at most 1 LSB | 0.29 LSB | tt, 850 ns | supply_step | transistors |

The supply_edge bench also prints, at tt, slow, slow_cold and fast in the fine range: a ramp kick of 1.70, 1.73, 1.67 and 1.89 mV within 10 ns of a 300 mV edge and 3.42, 3.25, 3.19 and 3.80 mV within 10 ns of a full-rail step, and at most 1.72, 2.13, 1.81 and 1.88 mV of ramp less its clean waveform from 10 ns after a 300 mV edge on, and 1.86, 2.25, 1.83 and 1.79 mV after a full-rail step, within the aim of one fine LSB (2.34 mV). No run left a COMP glitch. No row takes a full-rail fall before the trip, since each full-rail step returns only 400 ns after it, and the coarse range takes the 300 mV edges alone. Before the output stage was resized (design note 1.19), the full-rail steps moved the fine code by 1.74, 1.71, 1.58 and 1.80 LSB at the four corners with kicks of 7.8 to 8.7 mV (signoff sim of the supply_edge bench on the circuit of commit ba5b49f, outside CI), and the 300 mV row gave 0.59 LSB at worst (CI run of commit b5d508a). The amplifier bench prints the VDDA-to-OUT gain while ramping in the integrating connection, fine range: 6.9, 7.7, 7.3 and 3.2 mV/V at 3.5, 30, 100 and 300 MHz at tt, against 3.5, 14.5, 18.8 and 9.7 mV/V in the CI run of commit b5d508a; at slow the gain at 3.5 MHz, the band of the 100 ns step, is 14.4 mV/V (7.4 before), and supply_step's worst figure is at slow, and the worst over the corners at 30, 100 and 300 MHz is 8.7, 8.5 and 3.7 mV/V (fast).

The drawn amplifier's configuration, signoff/opamp.toml, and the drawn integrator's, signoff/integrator.toml, gave SIGNOFF PASS, with the results in the table below.

| Check | Amplifier (opamp.toml) | Integrator (integrator.toml) |
|---|---|---|
| DRC, kit's KLayout deck | 0 errors | 0 errors |
| LVS | match | match |
| Own row, extracted, 10 mismatch samples at 4 corners | psrr at 1 kHz: 85.3 dB worst (slow, sample 1), at least 60 dB | ramp, coarse-to-fine slope ratio driven by the amplifier: 1.9951 to 2.0000 (worst slow, sample 8), 1.98 to 2.02 |
| Area, stretch (bounding box) | 36,295 um2 | 92,247 um2 |
| Wiring capacitance, extracted (C only) | 1,173 fF | 1,282 fF |
| layout/rules.py, LU.b and wide-metal spacing | 0 violations | 0 violations |

Every planted fault was caught in that run. In the converter's configuration: a reset switch MRST of 6 um length leaves a residue on every ramp, so 0.65 V reads 0 at slow and the function row fails; the VSTART filter capacitor with its plate on OUT bends the ramp, so the coarse code span at tt fails function_typ; the pre-bias switch MPRE with its gate on RESET_B lets the ramp lag its line at the start, so the model's INL at slow passes 1 LSB in both ranges; the dummy stage's start-up kick with its gate on VSS leaves the amplifier dead after a VDDA ramp, so the startup row fails at every corner; a one-flop COMP synchroniser fails the logic testbench, and so does ramp_ctrl taken back to the first high COMP level (logic_first_high), which takes a one-period glitch as the trip; and one of C2's units with its bottom plate on OUT in the integrator's layout and schematic alike (c2_unit_plate), which LVS passes, makes the coarse ramp integrate on one unit more, so the coarse code span at tt reads 25% long and function_typ fails. In the integrator's configuration, the same unit on OUT in the layout alone fails LVS (c2_unit_on_out). In the amplifier's configuration, C3 drawn with its plates swapped fails LVS.

The benches print more than their rows read. In that run the agreement bench's fractional trip codes differed from the transistors' by at most 0.024 LSB (slow). The linearity bench labels its row's figure "endpoint fit of transitions 1 to 255" taken from the first transition at or above 0.6 V, and prints beside it the INL and DNL over the transitions 1 to 255 and the missing codes: at slow, 2.09 LSB of INL and 3 missing codes in the fine range (first code at or above 0.6 V: 11), and 3.35 LSB and 3 missing codes in the coarse range (signoff/pending, bottom_codes). The start-up bench's final state matched its settled reference at every corner. The power bench gives 0.997 mW from the converter run and 0.091 mW from ramp_ctrl's gates on transistors. The trim search, run by make datasheet, finds codes 7, 1, 1 and 15 at tt, slow, slow_cold and fast.

The runs outside CI gave the results below, each table naming its commit. make temperature was run again on the present circuit, in the clone of that CI run (doc/temperature.rst); make history and make hold_droop ran before the repairs of the amplifier and the integrator for 1 ns edges and before the integrator was drawn, on the schematic netlists with the extracted amplifier, and have not been run since.

| Run | Result |
|---|---|
| make history: first conversion after a 1 us pause against a back-to-back one, 0.60, 0.65 and 0.85 V, both ranges, every corner | at most 0.18 LSB apart (fast, coarse, 0.60 V), doc/reset_history.rst |
| make temperature: fine codes for 0.85 and 1.05 V at -20, 27 and 110 C, trimmed once at 27 C, tt and ss with wcs passives | at most 1 LSB of move: ss, -20 C, 1.05 V reads 205 against 204 at 27 C while its trip moves by -0.07 LSB, across a code edge; every other move 0 LSB; gain within 0.21% of its value at 27 C (tt, 110 C); doc/temperature.rst, commit 32c6130 |
| make hold_droop: VIN falls 0.5 V in 20 ns just after SAMPLE falls, tt and slow, 1.05 V fine and 1.55 V coarse | code equal to the held one in all four cases (15 codes low at slow before the repair), doc/hold_droop.rst |
| make supply_path: VDDA to OUT from 3.5 to 300 MHz in the integrating connection, both ranges, each element's share of the current into the ramp | shares before and after the first repair in design note 1.15; the supply gains after the output stage's resizing in design note 1.19 |

Outside CI, make crossings ran every block's shortest bench at seven crossings of the specification's ranges (doc/crossings.rst, commit 5bafaba, before the trim and before the repairs of the second and third reviews). Every row that they bear on was met except follower_pm at ss, 110 C, 3.0 V with bcs passives (52.6 degrees). At that crossing the present amplifier gives 63.4 degrees, but supply_step misses there with 2.48 LSB, the step 30 ns before the fine trip, since the folding cascodes leave saturation (signoff sim of the opamp and supply_step benches at ss_bcs on the tree of commit 2fb0811; signoff/pending, crossing_ss_bcs). The other crossings have not been run again on the present circuit.

## 3. Commands

One conversion of one input at one corner runs the whole converter on transistors, with ramp_ctrl in Icarus through ngspice's d_cosim, and prints the code with the netlist it came from:

```
make adc RANGE=fine VIN=0.85 CORNER=slow
make opamp CORNER=fast
make layout extract CORNER=tt
make linearity RANGE=coarse CORNER=slow
make datasheet
```

RANGE is fine or coarse, VIN lies between 0 V and the corner's VDDA, and CORNER is one of tt, slow, slow_cold and fast (defaults: fine, 0.85 V, tt). `make adc` also takes TRIM=0 to 15 (default 7), converts once as a discarded warm-up and then reads the second conversion, so the code is the free-running one. It prints OVER beside the code when no trip came in the window, and gives the trip in clock periods and in typical LSB. `make opamp` prints the integrator amplifier's gain, unity-gain frequency, phase margin as a follower in ramp reset and at the gate of M15, follower step overshoot, PSRR from VDDA at 1 kHz, and supply gain at 3.5, 30, 100 and 300 MHz while ramping, from the extracted layout. `make layout` draws every drawn cell, the amplifier with layout/opamp.py and the integrator with layout/integrator.py, into build/layout, both on the drawing helpers of layout/draw.py. `make extract` runs DRC, LVS and extraction of the amplifier through signoff and then prints the same figures, and `make extract CELL=integrator CORNER=slow` does the same for the integrator and prints its ramp bench's slope ratio. `make layout_png` copies each script's picture of its cell into doc/.

`make trim CORNER=slow` runs the trim search, which finds the TRIM code whose fine slope is nearest the typical one, and prints it with the trimmed slope error and the input ranges that read neither 0 nor 255. `make linearity` runs the trim search and then the model on block runs at that corner, and prints INL and DNL over the whole range and the model's code for VIN. `make logic` runs the testbench and the reset test of ramp_ctrl in Icarus, and `make flow` takes ramp_ctrl through the kit's OpenROAD flow and prints its routing violations and worst slacks at the slow and fast corners with a 5% derate. `make datasheet` writes doc/datasheet.rst and its plots from the last sign-off run in build/signoff, and runs the trim search at each corner for its trim table. Where build/signoff or build/temperature holds no run, as in a fresh clone, it says so and runs make signoff or make temperature first. The datasheet's plot of the ramp under a 1 ns edge, doc/datasheet_edge.png, is drawn by commands/edge_plot.py from two supply_edge run folders at tt; `make edge_plot EDGE_BEFORE=folder EDGE_LABEL=words` runs the bench on this tree and draws it beside an earlier run. The committed plot draws the CI run of section 2 beside a run of the bench outside CI on the circuit before the output stage was resized (commit ba5b49f).

Six runs stay outside CI, and five write their tables into doc/. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst), and `make voltages CORNER=fast` lists the worst terminal voltages of every hv device over one conversion. `make history` compares the first conversion after a 1 us pause with a back-to-back one at 0.60, 0.65 and 0.85 V in both ranges at every corner (doc/reset_history.rst). `make temperature` runs the trim search at 27 C at tt and at ss with wcs passives, holds its code, and converts 0.85 V and 1.05 V on transistors at -20, 27 and 110 C (doc/temperature.rst). `make hold_droop HOLD_BEFORE=folder` drops VIN by 0.5 V just after SAMPLE falls at tt and slow, fine at 1.05 V and coarse at 1.55 V, and sets the codes against those of an earlier state of the sample switch (doc/hold_droop.rst). `make supply_path CORNER=tt` sweeps VDDA to OUT from 3.5 to 300 MHz in the integrating connection in both ranges, holds OUT, N and X at AC ground and prints each element's share of the current that enters the ramp. They all use commands/review.toml, which also holds the dummy_start bench of the amplifier's start-up from a dead state.

## 4. Testing

The test command, which CI runs in a fresh clone, is:

```
make test
```

It builds the Python environment, the netlists of the xschem leaf cells, the Icarus image and the gate netlist of ramp_ctrl (Yosys and OpenROAD's write_cdl), and draws the amplifier and the integrator. It then starts `signoff run` on the converter's configuration, signoff/adc.toml, and runs the Python tests and layout/rules.py on every drawn cell while it runs. Once the converter's last bench has started, it starts signoff/opamp.toml and signoff/integrator.toml, each on a third of the cores at a lower priority, and each configuration writes its own log. `signoff` is the project's sign-off tool and must be installed. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints. make test prints every log, and last the verdicts with every failed item.

The CI run of section 2 (commit 32c6130) took 2,199 s (36.7 minutes) on 8 cores and 213.5 CPU minutes (user and system time of .ci/run), against an aim of 30 minutes and 150 CPU minutes, so it missed both aims. The machine ran slower than the one of the earlier runs: the CI run of commit a17652a, before the full-rail steps and the output stage's resizing, took 2,420 s and 211.7 CPU minutes on it the same morning, both with SIGNOFF PASS on all three configurations, where the same commit's work had taken 1,596 to 1,804 s and 130 to 152 CPU minutes on the earlier machine (CI runs of commits b5d508a and 53f5d21). The change therefore adds about 2 CPU minutes, and the aims are missed by the machine's speed here; on the earlier machine the same work would sit at their edge, as before. Its longest single run is power: the converter run with ramp_ctrl in Icarus takes a minute, and the run of ramp_ctrl's 136 kit cells on transistors most of the rest, 18.1 minutes in all here, since ngspice spends most of it evaluating their 1,800 or so PSP transistors. It started 9.9 minutes in, once the builds and the runs of the rows before it had started, and the planted faults, which wait for the converter's table, took the last 8.6 minutes. design note 5.15 gives the minutes of each bench and fault in the earlier runs. Each bench's time limit in signoff/*.toml is about three times its longest run.

## 5. Tools

The project needs the tools below on the PATH, and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` installs the Debian packages and the Python packages it uses.

| Tool | Use |
|---|---|
| signoff | sign-off of the specification table, DRC, LVS and extraction of the drawn amplifier |
| ngspice 45 with XSPICE and OSDI | every bench |
| xschem | netlists of the leaf cells |
| KLayout 0.30 | layout/opamp.py and layout/integrator.py, with the kit's PCells, and layout/rules.py |
| Icarus Verilog 13 | ramp_ctrl in d_cosim |
| Yosys with read_slang | synthesis of ramp_ctrl for the power bench |
| OpenROAD and OpenROAD-flow-scripts (FLOW_HOME) | the gate netlist for the power bench (write_cdl), and the flow of ramp_ctrl with its timing |
| Python 3.11 with numpy, matplotlib, pytest and the klayout module | bench measurements, the model, the datasheet, layout/rules.py and tests |

## 6. Layout of the repository

The repository is laid out by view.

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the xschemrc |
| spice/ | hand-written upper levels, ramp_gen and tumble_ramp |
| layout/ | opamp.py and integrator.py, which draw the amplifier and the integrator, draw.py, their few shared drawing helpers, and rules.py, the project's own measure of LU.b and wide-metal spacing |
| rtl/ | ramp_ctrl and its d_cosim wrapper |
| tb/ | self-checking testbench and reset test of ramp_ctrl |
| flow/ | synthesis and write_cdl scripts, the SDC, the ORFS configuration, and the logic and flow benches |
| benches/ | ngspice decks, one a bench, the measurements that read their output, and the command benches of the amplifier, the trim search, the supply edges and the supply path |
| model/ | the model of errors and noise and the block runs that feed it |
| commands/ | the make commands' printing, and the review runs outside CI with their table writers (review.toml, crossings, device voltages, reset history, temperature, falling input, the edge plot) |
| signoff/ | adc.toml, opamp.toml, integrator.toml, the locked limits, and pending |
| tests/ | tests of the Python code, and tests/faults with the planted faults |
| doc/ | datasheet and its generator, design review table, design notes, the review runs' tables and the layout pictures |
