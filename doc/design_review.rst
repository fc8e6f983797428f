.. ===========================================================================
.. design_review.rst  review findings of the plan and their coverage
.. ===========================================================================

=================================
tumble-ramp design review record
=================================

1. Findings
===========

The plan was reviewed against the specification by working concrete cases through it. Each finding below has its failing case, its severity, the fix that the plan adopted and the test or run that covers it. A run named here was made once outside CI with signoff sim on the schematic netlists, unless the table says CI. A scratch deck is one that is not committed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Slow corner, fine range: the RC product is 1.230 times typical, so inputs above about 1.07 V read 255 before trim.
     - Serious
     - A 4-bit slope trim of R_int and a trim search bench. Rows stay judged before trim.
     - The trim bench (make trim), once at each corner without mismatch on the schematic netlists with the extracted amplifier: codes 7 (tt), 1 (slow), 1 (slow_cold) and 15 (fast), with the trimmed fine slope within 1.3% of typical. Before trim the first fine input at 255 is 1.066 V at slow and 1.079 V at slow_cold, and after trim the fine range reaches 1.170 V and the coarse range 1.744 V at slow. At the crossings ss -20 C 3.6 V and ff with wcs passives the code is 1 and the coarse range reaches 1.777 and 1.780 V. make adc RANGE=coarse VIN=1.6 CORNER=slow_cold reads 255 with OVER at TRIM=7 and 219 at TRIM=1.
   * - R2
     - tt, VIN at or below the zero point: COMP is still high from the last conversion, so no edge comes and the code reads 255.
     - Serious
     - RESET clears the comparator, the counter starts L cycles after RESET falls, a COMP already high gives code 0, and Vz is 0.58 V.
     - adc at 0.58 V and 0.60 V, fine range, tt and fast: codes 0 and 10 at tt and 0 and 8 at fast, with fractional trip codes 0.84, 10.43, 0.63 and 7.90, so an input at the zero point reads 0 and never wraps to 255. adc at 0.60 V with the ten mismatch samples (schematic amplifier, before the level_up change of design note 3.7): codes 8 to 11 at tt and 6 to 9 at fast, trip-code sigma 1.23 and 1.02, and no sample reads 255.
   * - R3
     - supply_step at slow_cold: the ramp current flows through the reset switch, so the ramp start moves with its VDDA-dependent Ron.
     - Serious
     - A series switch opens R_int in reset, and the reset switch has a half-size dummy.
     - opamp at tt with VDDA 3.0 V and 3.6 V: V(OUT) - V(N) in reset is below 1e-7 mV at both (reset_offset_mv).
   * - R4
     - A VDDA step during the ramp, just before the 0.85 V trip, with a budget that spent exactly one code.
     - Serious
     - supply_step takes the step at five times, compensation returns to the folding node, Ch is 8 pF and level_up is held to 1 ns of delay change.
     - CI: supply_step at every corner and step time (signoff run).
   * - R5
     - Integer codes add 0 or 0.5 LSB to the mid-point error, so a real bow of 0.7 LSB fails linearity_typ.
     - Serious
     - The bow is budgeted at 0.5 LSB at typical, and every bench that prints codes prints fractional trip codes beside them.
     - convert at tt prints the trip codes beside the codes. Fine range: codes 30, 115, 201 and trip codes 30.35, 115.36, 201.02, so the mid-point error is 0.50 LSB from the codes and 0.33 LSB from the trip codes. Coarse range: 17, 60, 102 and 17.68, 60.01, 102.86 (0.50 and 0.26 LSB).
   * - M1
     - Without the swing device M18, M13's gate puts the output floor near 1.0 V.
     - Minor
     - M18 lowers M13's gate so OUT stays saturated from 0.45 V.
     - CI: the opamp bench prints |Vds| - |Vdsat| of M12 to M15 at OUT = 0.58 V and at the top of a coarse ramp, at every corner on the extracted amplifier. The least is 0.06 V (M12, slow_cold, 0.58 V) and every margin is positive at the four corners. At the crossing ss with bcs passives M14 leaves saturation by 0.03 V at a 2.07 V ramp top, and at ff, 110 C, 3.0 V it keeps 2 mV (doc/crossings.rst).
   * - M2
     - At power-up with OUT and N at 0 V the diode-connected half of the input stage can starve.
     - Minor
     - The folding sources carry at least 1.3 times the tail current.
     - CI: startup runs bias and ramp_gen together at every corner, with VDDA ramps of 1 us and 100 us. In the run on commit 95f2d36 the bias current and OUT settled within 0.91 us after the 1 us ramp (slow), and during the 100 us ramp.
   * - M3
     - A PMOS comparator pair at 3.0 V and -20 C leaves 0.25 V for its tail at 1.75 V common mode.
     - Minor
     - One long tail device, the pair's well tied to its sources, and a stated range of 0.6 to 1.6 V.
     - A scratch deck of the comparator alone at slow_cold: the tail keeps 0.613 V at INN 1.55 V and 0.563 V at 1.6 V, its current stays within 1% down to 0.35 V, and the delay there is 8.63 ns (fine slope) and 8.3 ns (coarse).
   * - M4
     - Devices rated 3.3 V see 3.6 V at the fast corner.
     - Minor
     - Devices that see the whole of VDDA use L of 0.6 um or more (NMOS) and 0.5 um or more (PMOS).
     - make voltages CORNER=fast prints the worst |Vds|, |Vgs| and |Vgd| of every hv device over one conversion from a transient. After the level_up change (design note 3.7) the worst device sees 3.71 V for about 0.1 ns on a logic edge, 0.11 V above VDDA, and comparator edges reach 3.70 V. These overshoots stand in signoff/pending (device_voltage).
   * - M5
     - RST_N's release is not synchronised.
     - Minor
     - Asynchronous assertion and release through two flip-flops, with an input delay on RST_N in the flow.
     - The two-flop release is in rtl/ramp_ctrl.sv, and the flow bench times RST_N with its input delay. It gave 7.81 ns of recovery and 0.268 ns of removal slack (signoff sim, flow bench, once outside CI). The logic bench asserts RST_N during a conversion and releases it at both clock phases.
   * - M6
     - The power run with ramp_ctrl on transistors takes over 10 minutes, and CI needs about 250 CPU minutes.
     - Minor
     - The power bench gets 20 minutes, and planted faults aim at short rows.
     - Run on commit 95f2d36, timed from the run folders: one conversion (adc) 74 to 83 s, convert 146 to 164 s, supply_step 118 to 149 s, power 1708 s. The power bench needed more than its planned 20 minutes, so it has 50. The whole signoff run took 36 minutes on 8 cores and about 105 CPU minutes.
   * - R6
     - M14's gate came from an NB-fed replica, so the output stage was only partly mirror-biased, and a vc14 taken from the dummy stage has a zero-current state.
     - Serious
     - M20 and M21 copy M12a and M13a, so the dummy current sets vc14 through M19 and R19. MK1 to MK4 kick vc14 from an NB unit until the sense device MK2 sees vg12 rise.
     - CI: startup also requires the amplifier's own supply current to settle within 1%, which holds the dummy current within about 4%. dummy_start (commands/review.toml, extracted amplifier, final layout) from .nodeset v(vc14) = VDDA and v(vg12) = 0: vg12 settles to 0.677, 0.656, 0.742 and 0.666 V at tt, slow, slow_cold and fast, the kick gate stays below 0.018 V, and after VDDA dips from 3.0 V to 1.0 V and back the amplifier current and vg12 return to their values before the dip. PSRR and supply_step before and after are in design note 1.12.
   * - R7
     - C3's bottom plate on node 3 takes about 90 fF that only extraction adds.
     - Serious
     - C3, C14 and CPB have their bottom plates on VDDA, and CC on OUT.
     - CI: LVS on the drawn amplifier (the planted fault c3_plates_swapped must fail it), and the opamp bench prints supply_gain_3m5_mv_per_v on the extracted amplifier at every corner.
   * - R8
     - The follower phase margin at INN cannot see the local loop through CC.
     - Serious
     - The opamp bench cuts the gate of M15 from node 5 in its own copy of the netlist and measures the loop there by voltage and current injection, and runs a 20 mV follower step.
     - CI: local_pm_deg and overshoot_pct at every corner on the extracted amplifier, 99 to 102 degrees and at most 1.8% (fast).
   * - R9
     - The model's zero point leaves out the ramp-start terms.
     - Serious
     - The model takes the ramp's intercept from the slope bench's line and the comparator's trip against common mode at that corner.
     - The model takes the ramp's intercept and the comparator's trip from block runs of the whole macro at each corner (agreement bench). Once at each corner without mismatch, its integer code for 0.85 V fine equalled the transistor conversion's at every corner (116, 142, 139 and 94), and the fractional trip codes differed by -0.147, -0.246, -0.163 and -0.053 LSB (design note 6.1).
   * - R10
     - CI misses 30 minutes once the layout lands, with power as its critical path.
     - Serious
     - power saves only its supply currents and voltages and takes reltol 1e-3, and the supply_step reference conversion is set after one warm-up sample (design note 5.4).
     - Design note 5.3 gives the old and the new power figure and CPU time on one tree. The CI wall time is in README section 4.
   * - R11
     - The ramp lags its line by about 1.3 LSB at 0.60 V after RESET falls.
     - Serious
     - The output stage carries 4/7 of the ramp current into a replica of R_int during reset (design note 2.3).
     - CI: the slope bench prints fine_deviation_lsb and coarse_deviation_lsb, the worst distance from the line between 0.60 V and the top of the range, at every corner with mismatch. The linearity bench includes the ramp's bend in the model's INL at slow, 0.21 LSB (fine) and 0.36 LSB (coarse) from 0.6 V up. Below 0.6 V the start dip leaves five codes missing (design note 6.2).
   * - M7
     - X_B of level_up dips 0.44 V below VSS at fast.
     - Minor
     - Cross-coupled NMOS keepers on X and X_B, and a narrower M2 (design note 3.7).
     - make voltages CORNER=fast: level_up's worst device now sees 3.71 V, from 4.07 V.
   * - M8
     - Trim switches at the slow corners add resistance that moves the slope.
     - Minor
     - Switches of 60 um, the largest segment next to R_int, each gate driven by an hv inverter on VDD so that a high bit adds its segment (design note 2.4).
     - The trim bench prints the highest switch source voltage from count 16 on. It read 0.123 V (MTRIM3 at code 7) at every corner and at two crossings, and 0.023 V at slow's trimmed code 1. Before count 8 the string is still discharging from VSTART, since the return switch opens it in reset. Fast needs code 15, which leaves +0.51% of slope error.
   * - R12
     - The start-up row cannot fail for a circuit that settles in a wrong state, such as the dummy stage locked in its zero-current state.
     - Serious
     - The startup bench runs a settled reference of the same circuit (VDDA held, operating point steered to the live state, 20 us transient, itself checked live) and holds the ramp run's final state to it: OUT within 10 mV of VSTART, the bias current, the dummy copy current through R19 and vg12 within 25%. A run that misses gives the whole observed time as settle_us (design note 1.14).
     - CI: the startup row at every corner after both ramps, and the planted fault kick_gate_vss (MK3's gate on VSS in layout and schematic), which fails the row at all four corners (signoff sim at slow_cold: settle_us 8.0 us, OUT 593 mV below VSTART, no dummy current). The measure's tests give it flat wrong states (OUT at 3 mV or at VDDA, vg12 at 0.05 V or 1.5 V, no dummy current).
   * - R13
     - The code depends on the reset history, because RESET rose at cycle 0 and a back-to-back ramp was reset for 340 ns on the tail of the last one.
     - Serious
     - RESET rises at cycle 292, as the counting window closes. Every converter bench takes a discarded warm-up conversion, and the model's block runs follow the new edge (design notes 4.7 and 5.8).
     - The logic testbench checks RESET at cycles 291 and 292 (CI, logic_bench). make history compares the first conversion after a 1 us pause with a back-to-back one at 0.60, 0.65 and 0.85 V in both ranges at every corner (doc/reset_history.rst).
   * - R14
     - A falling input discharges the hold capacitor through the wells of the PMOS switch and its dummy, which sat on VIN (slow, 1.05 V: 15 codes low).
     - Serious
     - The well of M2 and M4 is sampled with the input by M5 and held on C6 (11 x 11 um MIM) during the hold. Tying it to VHOLD during the hold was tried and rejected, because it coupled 0.95 mV of a VDDA step into VHOLD and passed a rising input into it (design notes 3.8 to 3.11).
     - make hold_droop at tt and slow, 1.05 V fine and 1.55 V coarse (trim code 1 at slow): the code with a 0.5 V fall equals the held code in all four cases (doc/hold_droop.rst).
   * - R15
     - Codes are marked valid while the analog side is still starting.
     - Serious
     - A READY output with the power-down mode, which needs the same signal.
     - Not built yet. It comes with the power-down mode.
   * - R16
     - The gain drifts by 2.4% over temperature, which a trim at one temperature cannot follow.
     - Serious
     - R_int and each trim segment are rppd with a 7.8% share of rhigh, so the first-order temperature term cancels at every trim code, and the trim range is unchanged. rhigh's noise and operating point were checked in ngspice first (design note 2.7).
     - make temperature: trimmed once at 27 C, the fine codes for 0.85 V and 1.05 V move by 0 LSB from -20 C to 110 C at tt and at ss with wcs passives (doc/temperature.rst). The same run on the all-rppd integrator moved them by up to 3 LSB.
   * - R17
     - A 1 ns VDDA edge kicks the ramp by about 65 mV per volt, and ramp_ctrl keeps a false trip. At tt, 0.85 V fine, a 300 mV rise 30 ns before the trip gave code 113 against 116.
     - Serious
     - The entries were split by element with the supply_path bench (make supply_path), and the kick's tail traced to node 4 and vg12. M12, M12a and M20 at L = 1 um, C4 of 0.5 pF on node 4, CC of 4.2 pF, COUT of 2 pF on OUT, filtered range gates, OUT's track away from VDDA in the amplifier, and the pre-bias at 4/5 of the ramp current (design notes 1.15 to 1.18, 2.11, 2.12). ramp_ctrl takes a trip only after three high samples of COMP, at the count of the first (design note 4.8).
     - CI: supply_edge (fine, every corner) and supply_edge_coarse (tt), 300 mV, 1 ns edges inward and back at 150, 50 and 10 ns before the trip, at most 1 LSB, with full-range edges 70 ns before it printed. Before the repairs 2.51 LSB (tt, the bench's first version, schematic integrator); in the CI run of commit 5103fda, with the amplifier and the integrator extracted, 0.59 LSB at worst (slow) and 0.32 LSB coarse, and the ramp within 1.22 mV of its clean waveform from 10 ns after the edge at every corner, read from that run's waveforms by the measure of commit 2fb0811 (design notes 1.15, 2.16, 5.16). The amplifier bench prints the VDDA-to-OUT gain at 30, 100 and 300 MHz: 14.5, 18.8 and 9.7 mV/V at tt in that run, against 68.4, 82.9 and 58.3 before. CI: the planted fault logic_first_high, the first high level again, fails logic_bench.
   * - R17a
     - A full-rail 1 ns VDDA step 20 to 35 ns before the trip moved the fine code by up to 1.80 LSB.
     - Serious
     - COUT 8 pF, output stage 1.5 times, C3 and CC 4.5 pF (design note 1.19).
     - CI: supply_edge_full at every corner.
   * - M9
     - offset_sigma reads trip codes in clock periods and calls them LSB, which holds at tt only.
     - Minor
     - The adc bench prints trip_code in typical LSB, the trip in clock periods times the run's own fine slope over a period, and the periods beside it as trip_periods.
     - The measure's tests give the same trip at the tt, slow and fast slopes and check the scaling. CI: offset_sigma at tt with ten samples.
   * - M10
     - The reset pre-bias is 4/7 of the ramp current only at TRIM = 7.
     - Minor
     - The pre-bias string follows the trimmed R_int, with its own trim string on the slope trim's gates and MPRE above it (design note 2.8). It was 7/4 of R_int and is 5/4 since COUT came in (design note 2.11).
     - The slope bench prints fine_deviation_trim0_lsb, fine_deviation_trim7_lsb and fine_deviation_trim15_lsb from the 0.60 V crossing (nominal runs and the first sample of each corner in CI), and the linearity bench at slow gives 0.22 and 0.19 LSB from 0.6 V (fine, coarse; CI run of commit 5103fda). Every code from 1 to 255 is not yet present: below 0.6 V the model at slow misses 4 fine and 4 coarse codes in that run, and three recorded attempts on an earlier circuit did not cure it (design note 6.4, signoff/pending bottom_codes).
   * - M11
     - supply_step is judged in the fine range only, and in the coarse range the VDDA-level gates and wells on N add about 15 fF.
     - Minor
     - The supply_step bench takes the range, and the project's own row supply_step_coarse steps VDDA across the coarse trip.
     - CI: supply_step_coarse at tt with the step at 200 ns (in sampling) and 850 ns (across the coarse trip), at most 1 LSB: 0.027 LSB in the CI run of commit 5103fda. The fine range runs at every corner and five step times under supply_step. CI: supply_edge_coarse at tt.
   * - M12
     - A 0.12 V, 1 ns step on the 1.2 V rail moved the code 0.16 LSB at tt, likely through the trim switches, whose gates sit on VDD.
     - Minor
     - Within limits. The integrator's layout keeps the VDD and TRIM lines away from N, X and VSTART and crosses them at right angles (L1).
     - The extraction of the drawn integrator gives no wiring capacitance from N, X, OUT or VSTART to VDD or the TRIM lines, and under 0.06 fF from N and OUT to RESET and RESET_B (signoff run of signoff/integrator.toml, datasheet section on the drawn integrator). No bench steps VDD.
   * - M14
     - make linearity printed the INL from the first transition at or above 0.6 V under the label of transitions 1 to 255, and printed neither the figures over 1 to 255 nor the missing codes.
     - Minor
     - Each figure is labelled by its transitions, and the INL and DNL over 1 to 255 and the count of missing codes are printed beside the row's figure.
     - tests/test_commands.py checks the labels. make linearity CORNER=slow.
   * - M15
     - In a fresh clone, make test and then make datasheet stopped because the temperature run was missing.
     - Minor
     - make datasheet runs the sign-off and make temperature first where their runs are missing, and prints a line saying so.
     - make datasheet in the fresh clone of the CI run of commit 5103fda, after make test: it ran make temperature first, then stopped for want of the edge plot, which was never committed (design note 5.17); with the plot it wrote the datasheet.
   * - L1
     - Layout needs of the integrator: a VSS shield over the capacitor array, no signal under C2, the strings over VSS-tied substrate, the 5/4 pre-bias ratio and the divider matched, MRST beside MRSTD, and the control lines away from N, X and VSTART.
     - Minor
     - layout/integrator.py draws the cell with C1 and C2 in one common-centroid array with a dummy ring, R_int, its trim segments and the pre-bias string in one array of units of one width, and the divider interleaved.
     - CI: signoff/integrator.toml (DRC, LVS, C-only extraction, the ramp row with ten samples at every corner, and a planted layout fault caught by LVS). Every converter row simulates the extracted integrator.
