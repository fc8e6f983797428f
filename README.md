# tumble-ramp

tumble-ramp is an 8-bit single-slope ADC that reads a processor's supply rail for on-die telemetry, on IHP SG13G2. The input is sampled onto an 8 pF hold capacitor, a Miller integrator ramps up from VSTART, and a continuous-time comparator stops a 100 MHz counter when the ramp crosses the held input. One conversion takes 300 clock cycles (3.00 us). A range pin selects 0.6 to 1.1 V (fine) or 0.6 to 1.6 V (coarse). The integrator amplifier is a two-stage cascode op-amp with mirror biasing: a scaled dummy output stage and a dummy level shifter, driven from the diode-connected half of the input stage, set the cascode and load gates of the real output stage, so the ramp holds still when processor activity disturbs the shared 3.3 V rail.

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
| VIN | in | rail under test |
| VREF | in | 1.20 V reference, 4 uA |
| SAMPLE, RESET, COARSE | in | from ramp_ctrl, lifted to VDDA inside |
| TRIM[3:0] | in | static slope trim, R_int = (0.79 + 0.03 TRIM) times nominal, nominal code 7 |
| COMP | out | high once the ramp passes the held input |

## 2. Results

Every figure below comes from the CI run of commit 82d18ee in a fresh clone on 8 cores (`.ci/run`, which calls `make test`), made on 2026-12-26. Each is the worst over the corners and samples that the row names. The amplifier is simulated from its extracted layout (C only) in both configurations, and every other block from its schematic. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 110 C, res and cap wcs), slow_cold (ss, 3.0 V, -20 C, wcs) and fast (ff, 3.6 V, -20 C, bcs). signoff prints "met on the schematic" for the transistor rows because the other blocks stay schematic. Their schematics give no MOS junction areas, so the kit's model computes them from W and the finger count, and they carry estimated wire loads (cap_cpara), while the amplifier's extraction gives its own junctions and wiring. Every row is judged before trim, at TRIM = 7. Every converter bench discards one warm-up conversion, so each figure comes from conversions run back to back. doc/datasheet.rst gives the same run in full, with its plots.

The converter's configuration, signoff/adc.toml, gave SIGNOFF PASS, with the rows in the table below.

| Row | Limit | Worst | Where | Bench | Source |
|---|---|---|---|---|---|
| function_typ: code span 0.65 to 1.05 V | within 3% | 0.78% (coarse: -0.39%) | tt, fine | convert | transistors |
| function: headroom of the fine codes | at least 4 codes | 8 codes | slow_cold | convert | transistors |
| linearity_typ: 0.85 V code from the line | at most 1 LSB | 0.50 LSB | tt, coarse | convert | transistors |
| linearity: same, fine range | at most 2 LSB | 0.41 LSB | slow | convert | transistors |
| slope_ratio, 10 mismatch samples | 1.98 to 2.02 | 1.9966 to 2.0003 | slow | slope | transistors |
| supply_step: VDDA 3.0 to 3.6 V, five step times | at most 1 LSB | 0.56 LSB | slow_cold, 1650 ns | supply_step | transistors |
| psrr at 1 kHz, 10 mismatch samples | at least 60 dB | 86.8 dB | slow | opamp | transistors |
| inl_model: INL at slow after trim, from 0.6 V | at most 1 LSB | 0.28 LSB (fine: 0.04) | slow, coarse | linearity | model |
| power while converting | at most 3 mW | 1.011 mW | tt | power | transistors |
| follower_pm in ramp reset | at least 60 deg | 64.3 deg | fast | opamp | transistors |
| startup after a VDDA ramp of 1 and 100 us | at most 5 us | 0.91 us | slow, 1 us | startup | transistors |
| agreement: model against one conversion of 0.85 V, fine | at most 1 LSB | 0 codes | every corner | agreement | model and transistors |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | logic | RTL in Icarus |
| flow_routed, flow_setup, flow_hold | 0, at least 0 ns | 0 violations, 4.716 ns setup, 0.140 ns hold | slow and fast Liberty | flow | OpenROAD |
| offset_sigma, stretch, in typical LSB | at most 2 LSB | 1.32 LSB | tt, 10 samples | adc | transistors |
| noise, stretch, estimate from .noise | at most 0.5 LSB | 0.27 LSB | tt | noise | model |

The drawn amplifier's configuration, signoff/opamp.toml, gave SIGNOFF PASS, with the results in the table below.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | 0 errors |
| LVS | match |
| psrr at 1 kHz, extracted, 10 mismatch samples at 4 corners | 86.8 dB worst (slow, sample 6), at least 60 dB |
| area, stretch | 41,841 um2 (bounding box) |
| wiring capacitance, extracted | 1,187 fF |
| layout/rules.py, LU.b and wide-metal spacing | 0 violations (make rules) |

Every planted fault was caught in that run. C2's trim unit wired to OUT moves slope_ratio below 1.98. A reset switch MRST of 6 um length leaves a residue on every ramp, so 0.65 V reads 0 at slow and the function row fails. The VSTART filter capacitor with its plate on OUT bends the ramp, so the coarse code span at tt fails function_typ. The pre-bias switch MPRE with its gate on RESET_B lets the ramp lag its line at the start, so the model's INL at slow passes 1 LSB in both ranges. The dummy stage's start-up kick with its gate on VSS leaves the amplifier dead after a VDDA ramp, so the startup row fails at every corner. A one-flop COMP synchroniser fails the logic testbench, and C3 drawn with its plates swapped fails LVS.

The benches print more than their rows read. In that run the agreement bench's fractional trip codes differed from the transistors' by at most 0.04 LSB (slow_cold), and the linearity bench gave 0.02 and 0.03 LSB of DNL (fine, coarse) from 0.6 V up. Below 0.6 V the model at slow misses 4 fine and 3 coarse codes (design note 6.4 and signoff/pending, bottom_codes). The start-up bench's final state matched its settled reference at every corner. The trim search, run by make datasheet, finds codes 7, 1, 1 and 15 at tt, slow, slow_cold and fast.

The runs outside CI gave the results below, each on the schematic netlists with the extracted amplifier, and each table names its commit.

| Run | Result |
|---|---|
| make history: first conversion after a 1 us pause against a back-to-back one, 0.60, 0.65 and 0.85 V, both ranges, every corner | at most 0.18 LSB apart (fast, coarse, 0.60 V), doc/reset_history.rst |
| make temperature: fine codes for 0.85 and 1.05 V at -20, 27 and 110 C, trimmed once at 27 C, tt and ss with wcs passives | 0 LSB of move, gain within 0.21% of its value at 27 C, doc/temperature.rst |
| make hold_droop: VIN falls 0.5 V in 20 ns just after SAMPLE falls, tt and slow, 1.05 V fine and 1.55 V coarse | code equal to the held one in all four cases (15 codes low at slow before the repair), doc/hold_droop.rst |

Outside CI, make crossings ran every block's shortest bench at seven crossings of the specification's ranges (doc/crossings.rst, commit 5bafaba, before the trim and before the repairs of the second review). Every row that they bear on was met except follower_pm at ss, 110 C, 3.0 V with bcs passives (52.6 degrees), which stands in signoff/pending.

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

`make trim CORNER=slow` runs the trim search, which finds the TRIM code whose fine slope is nearest the typical one, and prints it with the trimmed slope error and the input ranges that read neither 0 nor 255. `make linearity` runs the trim search and then the model on block runs at that corner, and prints INL and DNL over the whole range and the model's code for VIN. `make logic` runs the testbench and the reset test of ramp_ctrl in Icarus, and `make flow` takes ramp_ctrl through the kit's OpenROAD flow and prints its routing violations and worst slacks at the slow and fast corners with a 5% derate. `make datasheet` writes doc/datasheet.rst and its plots from the last sign-off run in build/signoff, and runs the trim search at each corner for its trim table. Where build/signoff or build/temperature holds no run, as in a fresh clone, it says so and runs make signoff or make temperature first. The datasheet's plot of the ramp under a 1 ns edge comes from `make edge_plot EDGE_BEFORE=folder EDGE_LABEL=words`, which runs the supply_edge bench at tt and draws it beside an earlier run.

Six runs stay outside CI, and five write their tables into doc/. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst), and `make voltages CORNER=fast` lists the worst terminal voltages of every hv device over one conversion. `make history` compares the first conversion after a 1 us pause with a back-to-back one at 0.60, 0.65 and 0.85 V in both ranges at every corner (doc/reset_history.rst). `make temperature` runs the trim search at 27 C at tt and at ss with wcs passives, holds its code, and converts 0.85 V and 1.05 V on transistors at -20, 27 and 110 C (doc/temperature.rst). `make hold_droop HOLD_BEFORE=folder` drops VIN by 0.5 V just after SAMPLE falls at tt and slow, fine at 1.05 V and coarse at 1.55 V, and sets the codes against those of an earlier state of the sample switch (doc/hold_droop.rst). `make supply_path CORNER=tt` sweeps VDDA to OUT from 3.5 to 300 MHz in the integrating connection in both ranges, holds OUT, N and X at AC ground and prints each element's share of the current that enters the ramp. They all use commands/review.toml, which also holds the dummy_start bench of the amplifier's start-up from a dead state.

## 4. Testing

The test command, which CI runs in a fresh clone, is:

```
make test
```

It builds the Python environment, the netlists of the xschem leaf cells, the Icarus image and the gate netlist of ramp_ctrl (Yosys and OpenROAD's write_cdl), runs the Python tests, draws the amplifier and measures it with layout/rules.py, and then runs `signoff run` whole on every configuration in signoff/ (adc.toml and opamp.toml), side by side, each into its own log. `signoff` is the project's sign-off tool and must be installed. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints.

The CI run of section 2 took 1,448 s (24.1 minutes) on 8 cores and 88.1 CPU minutes (user and system time of .ci/run), against an aim of 30 minutes and 150 CPU minutes. Its longest single run is power, whose converter run with ramp_ctrl in Icarus is short and whose run of ramp_ctrl's 139 kit cells on transistors took 10.2 minutes. It started 5.7 minutes in, and the planted faults ran after it. Each bench's time limit in signoff/adc.toml is about three times its longest run there.

## 5. Tools

The project needs the tools below on the PATH, and the IHP SG13G2 kit under PDK_ROOT. `.ci/run` installs the Debian packages and the Python packages it uses.

| Tool | Use |
|---|---|
| signoff | sign-off of the specification table, DRC, LVS and extraction of the drawn amplifier |
| ngspice 45 with XSPICE and OSDI | every bench |
| xschem | netlists of the leaf cells |
| KLayout 0.30 | layout/opamp.py, with the kit's PCells |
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
