.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

=========================
tumble-ramp design notes
=========================

Each note below records one failure met while the blocks were designed, its cause and the fix that was kept. Figures come from scratch decks at the corner named, unless a bench is named.

1. Amplifier and bias
=====================

1.1 Follower oscillated despite a clean loop-gain plot
   The loop broken at the inverting input showed 96 degrees of phase margin, yet a transient step grew into a 1.6 V limit cycle near 200 MHz. The compensation capacitor into the folding node closes a local loop (OUT, CC, folding node, M6, node 3, M16, M15) that was not seen from the inverting input. M5 and M6 were widened so that their gm is about three times that of the input pair, M15 was given L = 1 um, a capacitor (C3) was added from node 3 to VDDA, and CC was set to 2.5 pF (C3 and CC were later changed, see 1.7). That local loop is now checked by breaking it at the gate of M15 and by transient steps.

1.2 Output stage latched off at power-up
   The gate of the PMOS cascode M14 was first biased from a mirror of the dummy output current. With M14a off there was no dummy current, so the gate stayed at VDDA. It was then fed from an NB unit (M20, M21) through R19 and a copy of M14a, which 1.8 replaces.

1.3 Bias start-up released with zero current
   After 4 pF was added on NC, NB floated up through MPC1 while NC was still low, so a start-up sense that watched NB alone turned the injectors off too early. A cascode (MS5) on NC was added in the sense path, so the start-up releases only when both NB and NC are up.

1.4 Offset of 3.5 mV from plain folding sources
   The NB units under the folding nodes have about twice the gm of the input pair, so their mismatch dominated. The folding sources are now copies of the bias cell's degenerated 4-unit device with its resistor, which gives 1.65 mV offset sigma over 20 mismatch seeds at tt.

1.5 Supply gain of 30 mV/V at 5 MHz
   VDDA reached NC, a node of about 60 kOhm inside the bias, and moved the folding nodes. 4 pF from NC to VSS and 2 pF from PB to VDDA bring it to 4.9 mV/V at tt, but 14 mV/V remained at slow (see 1.7).

1.6 Output floor of 0.53 V at slow
   With the first sizes M12 and M13 left saturation above the ramp start. They were widened and R18 reduced, so every output device stays saturated from 0.43 V to 2.03 V at VDDA 3.0 V.

1.7 Code moved by 1.02 LSB when VDDA stepped across the trip at slow
   The first whole sign-off run (commit a5010e0, schematic netlists) gave code_shift_lsb = 1.022 at slow with the step at 1650 ns, 0.73 at slow_cold and 0.67 at tt (bench supply_step). The ramp jumped by 2.5 mV during the 100 ns edge and decayed over about 100 ns. An AC run of ramp_gen in its integrating connection put the supply gain at 13.4 mV/V at 3.5 MHz at slow, and showed that the summing node moved with OUT, so the error was the amplifier's own input-referred supply gain. Larger decoupling on NB, NC, PB and PC changed it by less than 15%. Node 3 did not follow VDDA closely enough at MHz, so M16 and M15 saw part of the edge. C3 was raised from 1.5 pF to 8 pF and CC from 2.5 pF to 3 pF, which keeps the follower step free of overshoot at fast. The supply gain at 3.5 MHz fell to 3.6 mV/V at slow, the follower phase margin is 69 to 78 degrees over the corners, and supply_step gave 0.10 LSB at slow (1650 ns), 0.02 LSB at tt (1420 ns) and 0.002 LSB at slow_cold (1650 ns) in single runs, and its worst over every corner and step time is 0.42 LSB (slow, 1420 ns) in the sign-off run on commit 95f2d36.

1.8 Mirror biasing of M14 cost follower phase margin
   M14's gate (vc14) moved from the NB-fed branch to the dummy stage. M20 and M21 now copy M12a and M13a, so the dummy current sets vc14 through M19 and R19, and a start-up branch (MK1 to MK4) pulls vc14 down from an NB unit until vg12 rises. With full-size copies of M12a and M13a the follower phase margin fell from 69.2 to 64.5 degrees at fast, because their gates load vg12 and vc13, which carry signal in a mirror-biased stage. Half-size copies, R19 doubled to 94 kOhm and 1 pF (C14) from vc14 to VDDA brought it back to 67.1 degrees (opamp bench, schematic, before the pre-bias of 2.3).

1.9 Dummy start-up kick left half on at fast
   At VDDA 3.6 V and -20 C the kick gate st14 sat at 0.56 V, since the long pull-up MK1 nearly matched the 2 um sense device MK2 at vg12 = 0.67 V. MK2 is now 8 um wide, and st14 stays below 0.02 V at every corner (dummy_start bench, operating point).

1.10 VDDA edge reached the ramp through the drawn amplifier
   The first drawn amplifier gave 11 mV/V of supply gain at 3.5 MHz in the integrating connection at tt against 2.0 mV/V on its schematic, and the supply_step bench gave 1.23 LSB at slow with the step at 1650 ns. Removing the coupling capacitors one net at a time in the extracted netlist showed no single cause. Charge from nets that follow VDDA (n3, n4, x4, tailc, vc14, st14) into the folding nodes and the tail added most of it, and f3 took 5 fF more of it than f4. The Metal3 spines were reordered so that f3, f4, INN and INP lie between quiet nets in mirror order, the input pair, M11C and the M9/M10 mirror got rows of their own, and the four tracks of the folding row run as n3, f3, f4, n4. The supply gain at 3.5 MHz fell to 1.0 (slow), 4.9 (tt) and 4.2 mV/V (fast), and supply_step to 0.36 LSB at slow, 1650 ns (signoff sim on the extracted layout of the final script). The area grew from 31,622 to 41,841 um2.

1.11 Follower phase margin of the drawn amplifier
   Extraction took the follower phase margin at fast from 68.4 degrees (schematic) to 61.6 degrees, mostly through 19 fF between n5 and n5a and 18 fF between n3 and n4 on neighbouring spines. The layout changes of 1.10 and a separate M15a unit bring it to 63.1 degrees. The margin is met with 3 degrees to spare, so any later change to the amplifier's layout must be followed by the opamp bench at fast.

1.12 Supply rejection before and after the mirror biasing of M14
   The table below gives PSRR at 1 kHz (opamp bench, no mismatch) and the worst supply_step over its five step times at each corner. Before is commit 7e4c967 on schematics, with the vc14 branch fed from NB. After is the final layout of this change, extracted. The supply_step bench changed in between (5.4), so it is given before with both benches.

   .. list-table::
      :header-rows: 1

      * - Corner
        - PSRR before (dB)
        - PSRR after (dB)
        - supply_step before, first bench (LSB)
        - supply_step before, settled reference (LSB)
        - supply_step after (LSB)
      * - tt
        - 118.6
        - 115.5
        - 0.37 (1250 ns)
        - 0.22 (1250 ns)
        - 0.33 (1250 ns)
      * - slow
        - 104.5
        - 96.9
        - 0.42 (1420 ns)
        - 0.18 (1650 ns)
        - 0.36 (1650 ns)
      * - slow_cold
        - 115.7
        - 112.6
        - 0.35 (1420 ns)
        - 0.20 (1420 ns)
        - 0.30 (1650 ns)
      * - fast
        - 120.6
        - 117.3
        - 0.40 (1250 ns)
        - 0.35 (1250 ns)
        - 0.48 (1250 ns)

   On schematics, the mirror biasing of M14 alone left PSRR at slow at 104.5 dB, and it fell to 96.8 dB when the reset pre-bias of 2.3, which loads OUT with 430 kOhm in reset, came in together with the removal of the estimated wire loads. The larger step response after the change comes from the drawn layout (1.10), since the same tree on schematics gives 0.04 LSB at slow, 1650 ns.

1.13 Folding cascodes out of saturation at ss with bcs passives
   At the crossing of ss transistors, 110 C and 3.0 V with bcs passives (make crossings), M5 and M6 leave saturation by 0.19 V (schematic operating point) and the follower phase margin falls to 52.6 degrees with 78 dB of gain (doc/crossings.rst). The constant-gm bias runs 1.5 times its typical current there, so the two diode drops of the PMOS mirror take node 4 down to 0.78 V while NC rises to 1.76 V. Widening the mirror raised node 4 by 0.32 V but starved the output stage, since M15's gate sits two mirror drops below VDDA less one level-shifter drop. The case is open and stands in signoff/pending (crossing_ss_bcs).

1.14 Start-up row blind to a dead dummy stage
   With the gate of the kick switch MK3 wired to VSS in both the layout and the schematic, the dummy stage stayed in its zero-current state after both VDDA ramps at every corner. vg12 sat near 0.11 V, the dummy current was zero, and OUT ended within 6 mV of VSS in reset instead of following VSTART at 0.59 V. The startup bench at that time compared each trace only with its own last value, and it missed the row only because OUT was still creeping toward VSS at the end of its 20 us hold (settle_us of 12.7 to 20.1 us, old bench on commit 7e4845e with that change, extracted amplifier). A flat wrong state, such as OUT flat at 3 mV, passes such a measure with a settle time of zero. The bench now runs a settled reference first, with VDDA held at the corner's value, an operating point steered toward the live state and a 20 us transient. At the end of the ramp run, OUT must lie within 10 mV of VSTART and the bias current, the dummy copy current and vg12 within 25% of the reference. A run that misses any of them never settled in the time observed, so its settle_us is the whole time after VDDA's top (8 us), settled is 0, and the missed conditions are printed. The first version of the measure exited with an error instead, which signoff's fault check counts as a run that gave no figure rather than as a catch. A reference with vg12 below 0.3 V or less than 1 uA of dummy copy current fails by itself. The dummy current is read as the drop across R19, which carries the half-size copy (M19, M21, M20), because extracted devices are renumbered and cannot be probed by name. vg12, vc14, st14 and s19 carry text labels in the drawn cell, since a netlist extracted from a patched layout keeps only labelled names. The planted fault kick_gate_vss keeps the case, and fails the row at all four corners after both ramps (signoff sim of the startup bench on commit 34ceefb, extracted amplifier). To pay for the reference run, whose operating point needs gmin stepping, the hold after the ramp went from 20 us to 8 us and the 100 us ramp takes internal steps of up to 20 ns. settle_us and the final bias current, amplifier current and OUT stayed as before after both ramps at the four corners, and the row's eight runs took 139 CPU seconds in signoff sim against 307 before (commit 34ceefb against 7e4845e, extraction included).

1.15 Ramp kicked by 1 ns VDDA edges (review finding R17)
   A 300 mV, 1 ns VDDA edge in the middle of a fine ramp at tt moved the ramp, less its clean waveform, by +19.9 mV at the end of the edge, +6.2 mV at 5 ns and -6.3 mV at 16 ns, and it settled after about 50 ns (scratch deck of ramp_gen with bias, level shifters and comparator, extracted amplifier, commit da17713). N followed OUT within 0.6 mV. The integration capacitors float with N at these frequencies, so the edge's charge landed on OUT and N together, which held it on about 0.1 pF of fixed capacitance, and the amplifier then recovered through its own loop. The supply_path bench (make supply_path, commands/review.toml) sweeps VDDA to OUT in the integrating connection and, with OUT, N and X held at AC ground, splits the current that enters the ramp by element. The tables below give its shares at tt in the fine range before (the bench of commit 540f269 on the netlists of commit da17713, in a scratch copy of the tree) and after the repairs (commit 540f269), and the supply gain of each. The coarse range gives the same shares within 3 points. At slow and fast the split between M13 and CC moves by up to 50 points at 30 MHz, while the entry current stays within 15% of its value at tt (make supply_path at each corner, same commits).

   .. list-table::
      :header-rows: 1

      * - Entry into OUT and N
        - Before, 30 / 100 / 300 MHz (%)
        - After, 30 / 100 / 300 MHz (%)
      * - M14's drain, carrying M15's current as node 5 lags VDDA
        - 29.6 / 28.6 / -11.8
        - 33.0 / 22.3 / -12.4
      * - M13's drain, from M12 through vg12
        - 23.8 / 13.2 / 1.9
        - 27.5 / 22.4 / 7.5
      * - CC from the folding node f3
        - 15.4 / 18.2 / 20.9
        - 15.2 / 25.3 / 35.3
      * - MFINEN's gate at VDDA
        - 11.5 / 14.5 / 29.3
        - -1.3 / 0.1 / 0.1
      * - OUT's wiring to VDDA
        - 5.6 / 7.0 / 14.2
        - 2.4 / 2.7 / 5.4
      * - MFINEP's junctions to its VDDA well
        - 3.2 / 4.0 / 8.2
        - 5.4 / 6.0 / 12.0
      * - MRSTD's gate on RESET_B
        - 2.8 / 3.6 / 7.2
        - 4.7 / 5.2 / 10.6
      * - input pair's gates
        - 3.0 / 4.6 / 13.9
        - 5.8 / 7.7 / 21.0
      * - OUT's wiring to o15 and vc14
        - 3.1 / 4.0 / 8.5
        - 3.8 / 4.4 / 9.1
      * - entry current (uA/V)
        - 18.7 / 52.1 / 79.4
        - 9.7 / 37.1 / 54.3
      * - supply gain to OUT (mV/V)
        - 68.4 / 82.9 / 58.3
        - 15.5 / 20.4 / 10.5

   The transient showed why the kick outlasted its edge. Node 4, the mirror's diode node, lagged VDDA by 54 mV at the end of the edge and by 16 mV 5 ns later, because it has about 40 fF to quiet nodes, while node 3 followed within 1.3 mV through C3. Node 5a followed node 4, so the dummy stage's current rose and vg12 rose by 5 mV over 5 ns. The gate of M12, 320 um2 at L = 2 um on about 11 uA of dummy current, let vg12 settle only within about 20 ns, so M12 pulled OUT down long after M15's push had ended. That is the undershoot at 16 ns. Scaling every amplifier current by two moved neither the undershoot nor its time, so the time was set by device capacitances and not by the loop. A bias with ideal outputs, an ideal VSTART and the comparator removed each changed the kick by about 1 mV at most.

   The repairs, each tried in scratch decks first and kept in commit 087cba6:

   - M12, M12a and M20 at L = 1 um and half the width, so vg12 settles in a few ns. The follower margin rose from 70 to 85 degrees at tt.
   - C4, 0.5 pF from node 4 to VDDA (1.16), so node 4 follows an edge closely enough that the mirror and the dummy stage pass little of it.
   - CC raised from 3 pF to 4.2 pF, which returned the margin that C4 and COUT took.
   - COUT, 2 pF from OUT to VSS in the integrator, so the edge's charge lands on more than the 0.1 pF of fixed capacitance (1.17).
   - The range switches' gates through 100 kOhm and 0.5 pF (RGFINE, CGFINE, RGCOARSE, CGCOARSE), so MFINEN, MFINEP and MTIE no longer pass a fast edge of COARSE or COARSE_B. The gates settle within the 340 ns between a range change at cycle 0 and the ramp's start.
   - OUT's Metal2 track in the output row of the amplifier between vg12 and vc13, away from VDDA and node 5 (layout/opamp.py, track orders). OUT's wiring to VDDA fell from 6.1 fF to 1.6 fF.
   - The reset pre-bias raised from 4/7 to 4/5 of the ramp current (2.11), and C2E, the divider and R_int retuned to the slower amplifier (2.12).

   The ramp's peak during the edge fell from 19 mV to 4.2 to 4.6 mV, and from 10 ns after the edge on it stays within 1.35 mV of its clean waveform at every corner (supply_edge bench, below). The amplifier's unity-gain frequency fell from 7.9 to 4.3 MHz at tt, and the follower margin is 72.8, 73.7, 73.7 and 71.4 degrees at tt, slow, slow_cold and fast, against 69.6 and 64.3 degrees at tt and fast before (opamp bench, extracted amplifier, signoff sim on the tree of commit 087cba6). The table below gives the supply_edge bench in its first version (5.13, edges 150, 70, 30 and 10 ns before the trip) before the repairs (commit 6eb6607, whose circuit is that of da17713, with ramp_ctrl taking the first high COMP level) and after them (the tree of commit 087cba6 with the confirmed trip of 4.8, the integrator still schematic), one run at each corner without mismatch. The shift is the trip of the COMP edge that gave the code, against a clean conversion in the same run, in typical LSB, and the ramp figures compare each ramp with that conversion's.

   .. list-table::
      :header-rows: 1

      * - Corner, range
        - Shift, 300 mV (LSB)
        - Shift, 3.0 to 3.6 V (LSB)
        - Ramp during edge (mV)
        - Ramp from 10 ns (mV)
      * - tt, fine
        - 2.51, after 0.44
        - 6.56, after 0.65
        - 18.8, after 4.25
        - 6.31, after 1.14
      * - slow, fine
        - 2.01, after 0.66
        - 5.32, after 0.37
        - 19.2, after 4.40
        - 4.97, after 1.05
      * - slow_cold, fine
        - 2.02, after 0.48
        - 5.34, after 0.80
        - 19.2, after 4.15
        - 6.16, after 0.99
      * - fast, fine
        - 1.76, after 0.57
        - 0.81, after 0.87
        - 19.1, after 4.62
        - 6.84, after 1.35
      * - tt, coarse
        - 2.30, after 0.35
        - 0.13, after 0.17
        - 17.7, after 4.27
        - 6.37, after 1.15

   Before the repairs the worst edge was 30 ns before the trip, and the full-range edges gave COMP glitches of up to 2.25 periods that ramp_ctrl took. After them no glitch came at any corner. The supply gain at 3.5 MHz, the band of the specification's 100 ns step, went from 4.9 to 3.4 mV/V at tt and from 1.0 to 7.4 mV/V at slow, where the old one rested on a cancellation of M13's and CC's entries, yet supply_step at slow gave 0.33 and 0.21 LSB at 1420 and 1650 ns (signoff sim on the tree of commit 087cba6), against a worst of 0.56 LSB over every corner and step time in the CI run of commit 82d18ee.

1.16 Node 4's capacitor cost follower margin
   The first C4 was 1 pF. With vg12 made fast and CC at 3 pF it held the ramp within 1.8 mV from 10 ns on, but the follower margin fell to 58 degrees at tt and 54 at fast, because node 4 drives the mirror and the dummy stage, and C4 lowers the mirror's pole. With CC at 4.2 pF and COUT, 1 pF gave 63.9 and 62.6 degrees, 0.7 pF 68.8 and 67.4 degrees and 0.5 pF 72.5 and 71.1 degrees, with the ramp within 1.5 mV from 10 ns on in each (scratch decks, tt and fast). C4 is 0.5 pF. C3 moved to node 4 instead of VDDA, which would make both halves of the mirror lag alike, left 27 degrees.

1.17 A kick above the held input stayed a trip
   With the repairs of 1.15 but without COUT, the ramp settled within 2.5 mV from 10 ns on, yet an edge 30 ns before the trip at tt moved the code by 2.46 LSB with no glitch at all (supply_edge bench, one run). The 17.7 mV peak lifted the ramp about 6 mV above the level at which the comparator trips, for about 3 ns, and the comparator tripped on it. 5 ns later the ramp was back 5 mV below that level, but the hysteresis of 2 to 5 mV still held COMP high, so there was no glitch for the logic to reject. At fast the same edge left a glitch of 0.7 periods, which the confirmed trip of 4.8 rejects. A short kick therefore moves the code by up to the hysteresis divided by the slope whatever the logic does, and only a smaller peak helps. COUT (2 pF) took the peak to 4.4 mV and the worst shift to 0.66 LSB. COUT on N instead gave 5.0 mV but a coarse ramp 1.1 LSB from its line at 0.6 V, because N must sag by slope/(2 pi GBW) as the ramp starts and COUT then takes that charge from the ramp.

1.18 C4 beside CC coupled node 4 into OUT
   The first drawn C4 sat to the right of CC in one row of capacitors, so its Metal4 lines to the spines ran under CC's Metal5 bottom plate, which is OUT. The extraction gave 6.4 fF from OUT to node 4 and 12.3 fF from OUT to VDDA, and the kick's charge through OUT's wiring doubled. C4 now has a row of its own. The remaining 6.7 fF from OUT to VDDA came from OUT's Metal2 track in the output row, which ran beside the VDDA track for 35 um. The script now orders that row's tracks VDDA, node 5, vg12, OUT and vc13, and OUT's wiring to VDDA is 1.6 fF.

1.19 A full-rail step 20 to 35 ns before the trip tripped the comparator early
   A 1 ns step of VDDA from 3.0 V to 3.6 V moved the fine code of 0.85 V by up to 1.80 LSB (5.19). At tt with the step half done 25 ns before the trip, the ramp less its clean waveform read +8.1 mV 2.3 ns after the step, fell through zero at 8 ns, reached -1.9 mV at 17 ns and was still -1.5 mV at 25 ns. The ramp less the held input went from -4.5 mV to +3.9 mV, the comparator tripped 7.5 ns after the step, and its 3 mV of hysteresis held COMP high through the dip, so there was no glitch for ramp_ctrl to reject. Scratch decks of the converter without the logic (the macro with the kit buffers, amplifier and integrator extracted, at 3.0 V with one step a run) gave the same shift to 0.01 periods in that case, and the figures of the attempts below come from them, with the code taken as the logic would take it at the worst of 20 clock phases.

   - Comparator alone, at tt. With the latch ratio taken from 1.12 to 0.8 or 0.6 and the pair ratio to 1, so that the decision stage has no hysteresis, COMP fell again after the kick and ramp_ctrl rejected it for steps 20 and 25 ns before the trip (0.75 to 0.82 periods); ratios of 1.05 and 1.0 did so only at 25 ns. None helped 15 ns before the trip (1.0 to 1.1 periods), where the kick lifts the ramp past the held input only about 7 ns ahead of the clean crossing, too close for a release. The clean delay rose from 6.8 ns to between 8.4 and 11.5 ns. Not kept.
   - COUT from 2 pF to 8 pF alone. The kick fell to +3.1 mV and the dip to -0.5 mV, and the worst shift to 0.73 periods over tt, slow and fast, but the follower margin fell to 57 degrees at fast, and the ramp lagged its line by 1.8 LSB at 0.6 V, because the output stage must supply COUT's share of the ramp current after reset. CC of 5.2 and 6.0 pF brought the margin back to 62 and 65 degrees and left 1.2 and 0.9 LSB of lag, with the unity-gain frequency down to 2.4 MHz. Not kept.
   - COUT of 8 pF with M12 to M15 doubled (1:8 dummy ratio). Margin 65.3 and 62.8 degrees at tt and fast, and no lag at the start, but the dip grew to -4.2 mV and the row read 1.38 to 1.68 LSB. With vg12 or n5a frozen in a scratch deck the dip was gone, so it came through the dummy path: node 4, on 0.5 pF to VDDA, follows an edge for tens of ns more slowly than node 3 on 8 pF, so the dummy current stays high as long, and the doubled M12 pulls OUT down longer than the doubled M15 pushes it up. The schematic, without the wiring of node 4 and n5a, showed only -0.5 mV. M12 to M15 at 1.25 and 1.5 times gave -1.4 and -2.3 mV, and the whole output section doubled, dummy and level shifters included, -3.4 mV. Not kept.

   The kept repair, in the schematics and both layouts: COUT 8 pF; M12 to M15 at 1.5 times (dummy ratio 1:6); C3 from 8 pF to 4.5 pF, so node 3 follows an edge closer to the pace of node 4 and the dummy no longer over-corrects; CC from 4.2 pF to 4.5 pF for margin. The signoff sim runs on the tree of commit ba5b49f with these changes gave supply_edge_full 0.65, 0.65, 0.61 and 0.82 LSB at tt, slow, slow_cold and fast, with a kick of 3.2 to 3.8 mV; the follower margin 67.1, 68.0, 68.0 and 65.6 degrees, the loop at the gate of M15 67 to 70 degrees; the slope deviation 0.07 to 0.15 LSB fine and 0.34 to 0.46 LSB coarse and the ratio 1.9964 to 1.9994. The supply gain at 3.5 MHz rose from 3.5 to 6.9 mV/V at tt and from 7.4 to 14.4 mV/V at slow (CI run of commit b5d508a against these runs), and supply_step's worst from 0.41 LSB (tt, 1250 ns, that CI run) to 0.71 LSB (slow, 1650 ns); a C3 of 5.5 pF took the slow gain to 11.6 mV/V but the dip at fast to -1.8 mV, so C3 stays at 4.5 pF. The 300 mV row went from 0.59 to 0.70 LSB at worst (slow, 150 ns). M15 carries 68 uA against 46 uA before, so the amplifier draws 22 uA more from VDDA (operating point in reset, schematic, tt). The CI run of commit 32c6130 gave the same supply_edge_full figures, and the agreement row 1 code at slow_cold, where the transistors' fractional trip of 142.85 and the model's 142.83 fall either side of the code rule's edge (0.014 LSB apart), against 0 codes before.

2. Integrator
=============

2.1 Slope ratio of 1.983 with the real amplifier
   With equal C1 and C2 the coarse-to-fine ratio was 1.9833 at tt, against 1.9996 with an ideal amplifier. The summing node N sags below VSTART by the slope divided by the amplifier's unity-gain angular frequency (about 5 mV fine and 10 mV coarse), so the faster coarse ramp draws 0.85% less current. C2 was given a fifth, small unit (C2E) that makes up for the sag. After the amplifier change of 1.7 lowered its unity-gain frequency, C2E is 96 fF (1.9% of C1), and signoff sim of the slope bench (schematic netlists, one run a corner, before the last R_int change) gave ratios of 1.9989 to 2.0006 over the four corners without mismatch. The sign-off run on commit 95f2d36 gives 1.9980 to 2.0014 with ten mismatch samples a corner. R_int (4 x 61.7 kOhm) puts the fine slope at 0.2345 V/us at tt.

2.2 Zero point 10 mV below its target
   The first conversions at tt read code 120 for 0.85 V, so Vz was 0.568 V against the 0.58 V target, and the code for 1.05 V at slow would have left only 2 codes of headroom. N sits about 5 mV below VSTART during the fine ramp (2.1), and the comparator trips about 1 mV early. The VSTART divider was moved from 0.577 V to 0.590 V and R_int lengthened to keep the slope, which gives codes 30, 115 and 201 for 0.65, 0.85 and 1.05 V at tt (bench convert).

2.3 Ramp lagged its line by 1.3 LSB at 0.60 V
   When RESET fell, N dipped 13 mV and recovered with a 100 ns tail, so the fine ramp lagged its line by 2.8 mV at 0.60 V (tt) and 3.2 mV (slow). The tail is the pole gm15 CC / (C3 (C + CC)) near 2 MHz, which appears only in the integrating connection, where the 10 pF integrating capacitor loads the output: node 3 carries 8 pF and must move about 10 mV before the output stage sources the ramp current. Halving C3 cured the lag but doubled the supply gain at 3.5 MHz, and doubling the output stage cured it but left 56 degrees of follower margin at fast and a 4.7 mV lead on the coarse ramp. The integrator now draws part of the ramp current from OUT in reset, through seven R_int units (RPRE1 to RPRE7) and a switch closed by RESET, so the output stage starts near its ramping state. 4/7 of the current balances the opposite transient of the compensation current at both slopes. The slope bench now gives 0.21 to 0.26 LSB of worst deviation (fine) and 0.17 to 0.20 LSB (coarse) from the 0.60 V crossing to the top of the range at the four corners, on the schematic of commit c8f1a81. The slope ratio moved from 1.9998 to 1.9971 at tt, because the coarse ramp's start now ends a little later.

2.4 Trim switches driven straight from the TRIM bits gave the wrong nominal code
   With each segment's NMOS switch gated straight by its TRIM bit, a high bit shorts its segment, so R_int falls as the code rises. A range of 0.79 to 1.24 times nominal then puts the nominal resistor at code 8 (1.03 at code 7), and a string whose code 7 is nominal covers only 0.76 to 1.21, which leaves the fast corner (1.244 needed) 3% short. Each switch gate is now driven by an hv inverter on VDD, so a high bit opens its switch and adds its segment, R_int is 0.79 + 0.03 times the code, and code 7 is nominal. The inverters carry no static current and see only VDD. The slope bench gave fine slopes of 0.29558, 0.23442 and 0.18952 V/us at codes 0, 7 and 15 (tt, schematic netlists of the change, one run each), which is 0.793, 1.000 and 1.237 times nominal resistance.

2.5 Trim switch sources read 0.32 V at the ramp start
   The trim bench's first check of the switch source voltages read 0.32 V at tt. While RESET is high the return switch is open, so the trim string floats up to VSTART, and after RESET falls it discharges within about 8 counts (0.37 V at count 1, 0.15 V at count 4 and 0.124 V at count 8 at slow, code 7). The check now starts at count 16, and the settled figure is 0.123 V at code 7 at every corner, as review finding M8 expects. While the string settles the ramp current is a little low, and the slope bench's deviation figure, measured from the 0.60 V crossing, includes that.

2.6 supply_step at slow grew with the trim string
   The CI run of commit 8314968 gave 0.62 LSB of supply_step at slow with the step at 1650 ns, against 0.36 LSB on the same bench before the trim (commit 4bc397a, signoff sim, one run each outside CI, extracted amplifier). The row holds with 0.38 LSB to spare. At TRIM = 0 the same step gives 0.02 LSB, because the faster ramp trips before the step begins, so it says nothing about the cause. The coupling path from VDDA into the trim string was not found in this change: the switch gates come from inverters on VDD, and the string's bodies are on VSS. It is left for the next change to the integrator, with this bench at slow and 1650 ns as its test. After the composite R_int and the pre-bias of 2.8 (commit e22aaf9) the same run gives 0.47 LSB (signoff sim of supply_step at slow with step_ns = 1650, one run, the bench as it stands on this branch). The path was not traced in that change either. Note 2.13 traces it.

2.7 Conversion gain drifted 2.5% over temperature (review finding R16)
   The slope is VSTART/(R_int C), VSTART is a ratio of VREF and cap_cmim drifts 3.6 ppm/K, so rppd set the drift. The slope bench at tt on commit 7e4845e (schematic netlists, extracted amplifier, one run each) gave 0.23623, 0.23442 and 0.23038 V/us at -20, 27 and 110 C, 2.54% from end to end, of which the resistor makes 2.39%. rhigh was first checked in ngspice on this kit (scratch decks, op and .noise of lone resistors). A 2 x 10 um rhigh reads 7,163 Ohm at 27 C with 0.05 V across it, which is the model's 1,360 Ohm/sq over W - 0.08 um plus two 40 Ohm heads. Its resistance is 1.1127 times the 27 C value at -20 C and 0.8236 times at 110 C (-2,370 and -2,130 ppm/K) at tt, wcs and bcs alike, and its sheet is 1.247 (wcs) and 0.753 (bcs) times typical, against 1.100 and 0.900 for rppd, whose -20 and 110 C ratios are 0.9930 and 1.0167. In .noise with no DC current a lone rhigh gives 1.090e-8 V/sqrt(Hz) at 10 kHz, which is 4kTR to 0.1%, so it makes thermal noise. With 0.59 V across the 0.79 part of R_int (2.8 uA), rhigh's flicker noise raises the current noise of the composite R_int over that of rppd alone by 32% at 100 Hz, 6% at 1 kHz and 1% at 10 kHz, below the band that a 2.6 us ramp gathers.

   Every segment of R_int, the 0.79 part and each trim segment, is now rppd in series with rhigh that makes 7.8% of it at 27 C, typical (RINTH and RTRIMH8 to RTRIMH1), so the first-order term cancels at every trim code, and the balance sets the residual curvature equal at both ends. The rppd lengths were shortened to keep each segment's value, so the fine slope at tt and code 7 stays at 0.23443 V/us (slope bench, commit e22aaf9). The resistors alone (ngspice op, code 7) move by +0.23% and +0.16% from 27 C to -20 and 110 C at typical, +0.35% and -0.02% with wcs sheets, and +0.10% and +0.38% with bcs sheets, against -0.70% and +1.67% for rppd alone. The composite's sheet is 1.111 (wcs) and 0.889 (bcs) of typical. The trim search (signoff sim of the trim bench, commit e22aaf9) finds codes 7, 1, 1 and 15 at tt, slow, slow_cold and fast with slope errors of +0.01, -0.68, -0.79 and +0.96%. Fast needs about 1.25 of nominal resistance against 1.24 at code 15, which leaves it within half a step, so the trim range and step stay. The run over temperature is make temperature (doc/temperature.rst), and its result is in 2.10.

2.8 Reset pre-bias followed only the nominal trim code (review finding M10)
   The pre-bias string of seven R_int/4 units drew 4/7 of the ramp current only at code 7, and 0.45 to 0.71 of it at codes 0 to 15. The string is now 7/4 of the trimmed R_int: seven rppd units (RPRE1 to RPRE7) and an rhigh unit (RPREH) that make 7/4 of R_int's 0.79 part and carry R_int's rhigh share at code 7, and below MPRE a trim string of 7/4 of each trim segment (RPTRIM8 to RPTRIM1) whose 10 um switches take the gates of the slope trim. The ratio is 1.750 at 27 C, typical, at every code, and 1.738 to 1.760 over the corners, codes and -20 to 110 C (ngspice op of the resistors). In the first version MPRE stayed at the bottom of the whole string. When it opened, the string charged from OUT, and the switches' junctions at its bottom swing about 0.5 V, so the ramp lagged its line by 1.5 LSB at 75 ns and the linearity bench at slow gave 0.78 LSB of INL from 0.6 V (fine), against 0.36 LSB before (block-run deck with N saved and signoff sim of linearity, slow, code 1). MPRE now sits between the upper part and the trim string, which stays at VSS when RESET falls, so only the upper part charges from OUT, with less capacitance than the old string. The linearity bench at slow then gives 0.04 LSB (fine) and 0.28 LSB (coarse) from 0.6 V, with the ramp 0.07 LSB off its line at 0.6 V (commit e22aaf9). The slope bench's deviation from the 0.60 V crossing at codes 0, 7 and 15 is 0.088, 0.115 and 0.069 LSB at tt, where the old string gave 0.59, 0.20 and 0.29 LSB (the same bench on commit 7e4845e), and at most 0.35 LSB (fast, code 0) over the four corners with ten mismatch samples each.

2.9 Slope bench at trim codes 0 and 15 within its time
   The slope bench runs 80 times in CI, so its fine ramps at codes 0 and 15 had to cost little. They run in the same ngspice session after the code 7 ramps, with the TRIM sources altered and RESET's PWL altered to fall at 0.2 us, since the operating point is already the settled reset state, and each stops once the slowest corner's ramp has passed 0.8 V, with a 5 ns print step. The bench prints fine_deviation_trim0_lsb, fine_deviation_trim7_lsb and fine_deviation_trim15_lsb, each the worst deviation from the 0.60 V crossing to 0.80 V against the line fitted from 0.70 V, with the slopes fine_v_per_us_trim0, 7 and 15 beside them (the code 7 pair comes from the deck's own code, which a run may set with trim). The same ramps with a 2 ns print step and a 0.9 V top cost 61% more than the old bench, and 0.9 V with 5 ns steps 36%. One slope run at tt without mismatch took 14.0 to 15.1 CPU seconds with the old deck and circuit (commit 7e4845e) and 18.7 to 19.3 s with this deck and circuit, in three interleaved runs each on a machine shared with other simulations (medians 14.7 and 18.9 s, 29% more). The new devices of the integrator cost little (the old deck on the new netlists took 14.0 to 14.8 s), and the two operating points of the added runs take about 1.2 s each. The code 7 ramps now start at 0.2 us in place of 1 us, which takes 0.8 us off the run and left every figure of the tt run unchanged to five digits.

2.10 Codes over temperature after one trim at 27 C
   make temperature (commands/temperature.py, commit e22aaf9, doc/temperature.rst) ran the trim search at 27 C, which gave code 7 at tt and code 1 at ss with wcs passives and VDDA 3.0 V, and then converted 0.85 V and 1.05 V in the fine range on transistors (the adc bench as it stands on this branch, the first conversion after power-up, amplifier extracted) at -20, 27 and 110 C with that code held. No code moved: 116 and 202 at tt, 117 and 203 at ss, and the fractional trip codes moved by at most 0.31 (tt) and 0.41 counts (ss, -20 C, 1.05 V). The same run on the rppd integrator of commit 7e4845e (scratch copy of the tree) moved the codes by -1 and +2 at 0.85 V and by -2 and +3 at 1.05 V at both processes (115, 116, 118 and 200, 202, 205 at tt). The slope bench at tt gives 0.23405, 0.23443 and 0.23382 V/us at -20, 27 and 110 C, 0.26% apart at most, against 2.54% before.

2.11 COUT made the fine ramp lag its line at the start
   With COUT (1.17) the output stage also charges 2 pF at the ramp's slope, 0.47 uA in the fine range and 0.94 uA in the coarse range, above the ramp current that it sources in reset through the pre-bias string. At 4/7 of the ramp current the fine ramp lagged its line by 0.60 LSB at 0.6 V at tt, against a lead of 0.09 LSB without COUT, and the slope bench's fine deviation rose from 0.12 to 0.55 LSB (slope deck with the cells of the slope bench, one run each). Pre-bias shares of 5/7, 4/5, 6/7 and 1 moved both ranges together, fine from -0.26 to +0.38 LSB and coarse from +0.22 to +0.83 LSB at 0.6 V at tt, so no share sets both to zero. The string now carries 4/5 of the ramp current: five units and RPREH, scaled by 5/7 with the trim string below MPRE, and the ratio of the pre-bias current to the ramp current is 0.795 to 0.798 over codes 0, 7 and 15 at tt, slow and fast (ngspice op of the integrator). The slope bench then gives 0.11, 0.18 and 0.08 LSB of fine deviation and 0.35, 0.30 and 0.42 LSB of coarse deviation at tt, slow and fast (signoff sim, commit 087cba6), against 0.11, 0.21 and 0.02 LSB (fine) and 0.16, 0.11 and 0.21 LSB (coarse) before the repairs of 1.15 (the same bench on commit da17713).

2.12 Slower amplifier lowered the slope and the ratio
   The repairs of 1.15 took the amplifier's unity-gain frequency from 7.9 to 4.3 MHz, so N sags by about 8.7 mV below VSTART during the fine ramp, against 4.7 mV before. In the first slope run after the change (with CC at 5 pF, later 4.2 pF) the fine slope at tt was 0.7% low and the coarse-to-fine ratio 1.986. C2E went from 96 fF to 140 fF (9.6 um square), VSTART from 0.590 V to 0.593 V through the divider's unit lengths, and every unit of R_int, of its trim segments and of the pre-bias string was shortened by 0.57%. The slope bench then gives ratios of 1.9999, 1.9984 and 2.0009 at tt, slow and fast and a fine slope of 0.23497 V/us at tt, and the convert bench gives span errors of 0.20% (fine) and 0.78% (coarse) at tt and 9 codes of headroom at slow_cold (signoff sim, commit 087cba6).

2.13 supply_step's growth with the trim string traced
   Note 2.6 left open why supply_step at slow with the step at 1650 ns grew from 0.36 LSB (commit 4bc397a) to 0.62 LSB (commit 8314968). Both commits were checked out in scratch copies of the tree. The supply_path bench (1.15) on their netlists at slow gives the same VDDA-to-OUT gain, 0.95 mV/V at 3.5 MHz in both, and the same shares to 0.5 point at every frequency, so the trim string opened no new path. Their supply_step runs at slow and 1650 ns (signoff sim, each commit's own bench, VHOLD saved) reproduce 0.362 and 0.619 LSB, and the ramp's response to the step is the same in both to 0.01 mV. What moved is the trip against the step. The step starts 1310 ns after the ramp. The reference ramp crossed VHOLD 1408.8 ns after its start in the first commit and 1419.9 ns in the second, because R_int was resized for the trim (code 141.3 against 142.4), so the crossing fell 1 ns before the step's 100 ns edge ended in the first and 10 ns after it in the second. The stepped ramp crossed VHOLD 9.6 ns late in the first and 5.6 ns late in the second, where the dip had partly recovered. The comparator's delay from that crossing to COMP was 4.6 ns in both references, but in the stepped conversions 5.2 ns shorter while VDDA was still rising (first commit) and 2.0 ns longer just after the edge (second commit). The comparator's own response to the edge therefore cancelled half of the ramp's lag in the first case and added to it in the second, and COMP moved 4.5 ns against 7.6 ns. The figure's growth is a matter of where the trip fell against the edge, which the five step times of the row sample coarsely.

2.14 Resistor lengths of the schematic off the drawing grid
   The first DRC of the drawn resistors failed with off-grid errors on every edge of the rppd and rhigh PCells, because the schematic gives lengths such as 42.449 um and 1.446 um, and the PCells draw them exactly, off the 5 nm grid. The layout script now draws each length rounded to the grid (42.45 um, 1.445 um), which moves a unit's length by 0.07% at most (RTRIMH4), 0.03% for RTRIMH8 and 0.02% or less for the others, and which LVS accepts within its 1%. The schematic keeps its values. The extracted netlist simulates the drawn lengths. The tie contacts were also off the grid at first, where a row's height came from a PCell's outline, so rows and jumpers are now placed on a 10 nm grid.

2.15 Dummy ring missing from a layout that passed DRC and LVS
   The first drawn integrator passed DRC, LVS and extraction with only the tabs of the dummy ring in place and none of its 16 MIM units, because the script placed the units of C1 and C2 and not the dummies. LVS drops a capacitor whose plates are both on VSS, so it cannot see a missing dummy. The script now places a unit at every dummy position, and the GDS holds 29 MIM units (9 of C1 and C2, 16 dummies, COUT, CSTART, CGFINE and CGCOARSE), which was counted on the GDS after the change.

2.16 The drawn integrator under 1 ns edges
   The issue asked that supply_edge and supply_step keep their figures or better with the integrator extracted. The supply_edge bench of commit 2fb0811 (5.16) gave, in the fine range at tt, slow, slow_cold and fast, code shifts of 0.532, 0.631, 0.608 and 0.550 LSB on the schematic integrator (signoff sim on a copy of signoff/adc.toml without the integrator's layout, extracted amplifier, the tree of commit 2fb0811) and 0.511, 0.588, 0.584 and 0.529 LSB extracted (CI run of commit 5103fda). The full-range shifts went from 0.644, 0.293, 0.747 and 0.874 to 0.601, 0.271, 0.684 and 0.883 LSB, the kicks from 4.37, 4.53, 4.28 and 4.77 mV to 3.96, 4.14, 3.90 and 4.28 mV, and the settled ramp from 1.18, 1.05, 0.98 and 1.40 mV to 1.04, 1.10, 1.01 and 1.22 mV. So the drawn cell couples less, and only fast's full-range shift (by 0.009 LSB) and the settled ramp at slow and slow_cold (by 0.05 and 0.03 mV) came out worse. supply_step's worst went from 0.56 LSB (CI run of commit 82d18ee, before the repair of 1.15) to 0.41 LSB (tt, 1250 ns) extracted; it was not run on the schematic integrator at this commit.

3. Front end and comparator
===========================

3.1 level_up too slow at slow_cold
   The first level shifter hung 6 um and 3 um output inverters straight on its cross-coupled nodes, with 1 um PMOS loads. It took 11.6 to 16.6 ns at slow_cold and did not switch at 3.6 V, because the pull-downs could not beat the PMOS at VDD 1.08 V. Weak 0.5/0.7 um loads, 8 um pull-downs and a small inverter ahead of each output inverter bring the worst delay to 3.06 ns and its change from VDDA 3.0 to 3.6 V to 0.18 ns (scratch deck, 100 fF loads).

3.2 Sample switch with its PMOS wells on VDDA
   Ron reached 3.74 kOhm at 1.6 V at slow, because the PMOS with 1.4 V of back bias barely conducted, and its well junctions coupled 0.38 to 0.50 mV of a VDDA step into VHOLD. The PMOS switch and its dummy now have their wells on VIN, and the NMOS is 1.5 um wide, which gives 2.64 kOhm and at most 0.26 mV of coupling. Note 3.10 replaces the well on VIN.

3.3 Single-stage comparator too slow
   With hysteresis made in the load of one stage, the delay was 21 to 22 ns at tt, and the 1.04 load ratio needed for 3 mV was smaller than the output-conductance error of the holding device, so the trip wandered by several mV. A resistor-loaded preamp now feeds a separate cross-coupled decision stage with a 1.12 ratio, which gives 6 to 9 ns and 2.8 to 3.0 mV of hysteresis over the corners.

3.4 Kickback into VHOLD
   The drain swing of the INN device made the VHOLD shift non-linear, with a 0.16 mV residual at INN 0.6 V. PMOS cascodes with their gates on VSS hold the pair drains still and cut it to 0.02 mV.

3.5 Hysteresis spread under mismatch
   A 1.12 latch ratio on 0.75 um2 NMOS gave 0.6 to 5 mV of hysteresis over ten seeds. 1 x 0.7 um devices give 1.05 to 4.08 mV. The low end is still below 2 mV, as is 1.80 mV at fast and hot at 3.0 V.

3.6 Device length rule
   M13 of the comparator first had L = 0.5 um although its drain swings to VDDA. It is now 0.6 um.

3.7 level_up drove X_B 0.45 V below VSS at fast
   One conversion at fast with every node saved (voltages bench) put 4.07 V from gate to drain on M5 and M6 of the sample and reset shifters. IN falls in about 90 ps from the kit buffer, M3 turned off before M4 had pulled X down, and X_B floated with both M3 and M5 off while M3's channel charge took it to -0.37 V. Two cross-coupled NMOS keepers (M15, M16, 2/0.6 um) now hold the low side while its pull-down turns off, and M2 is 1 um wide so that IN_B falls more slowly. X_B stays within 0.08 V of VSS, and the worst level_up device sees 3.71 V for about 0.1 ns as IN rises, through M3's gate-drain capacitance. A scratch deck with 100 fF loads gives 3.64 ns of worst delay at ss, -20 C, VDD 1.08 V, and 0.36 ns of delay change from VDDA 3.0 to 3.6 V.

3.8 Falling input discharged VHOLD through the PMOS wells
   With the wells of M2 and M4 on VIN, an input that falls by more than about 0.4 V during the hold forward-biases their p+ junctions on VHOLD into the well, which clamps VHOLD near VIN plus one junction drop. The hold_droop bench (commands/review.toml, schematic netlists, commit 1d60df7) drops VIN by 0.5 V in 20 ns just after SAMPLE falls in the third of three conversions and compares its code with the second one's. At slow, VHOLD had fallen by 30.5 mV (1.05 V, fine) and 28.2 mV (1.55 V, coarse, TRIM = 1) one period before the trip, and the codes by 15 and 6. At tt the junctions conduct little, VHOLD fell by 0.36 and 0.37 mV and the codes by 1 and 0. Untrimmed, 1.55 V reads 255 at slow in the coarse range, so that case runs at the trim search's code. The kit's MOS model has no p+/n-well/p-substrate transistor, so the share of the junction current that would go into the substrate is not simulated.

3.9 Well tied to VHOLD during the hold
   The first fix tied the well to VIN while SAMPLE was high and to VHOLD in the hold, with two small PMOS switches. In a scratch deck of sample_hold behind level_up and a kit buffer, the falling input then moved VHOLD by 0.1 mV at slow, but two other faults appeared. M2's gate is on SAMPLE_B, which is at VDDA in the hold, and with the channel off the gate is in accumulation over the well, 8.4 fF at 4 x 0.5 um. Tied to VHOLD, that capacitance raised the coupling of a 0.6 V VDDA step from 0.22 to 0.95 mV at tt and from 0.19 to 0.81 mV at slow, against the budget of 0.35 mV, and moved the pedestal from -0.18 to +1.23 mV (tt, 1.05 V). An input rising by 0.5 V in the hold forward-biased M2's p+ on VIN into the well, and that current charged VHOLD through the hold-side switch by 4.1 mV (from 0.6 V) and 6.1 mV (from 1.05 V) within 0.55 us at slow, still growing. The well is therefore not tied to VHOLD.

3.10 Well sampled with the input
   M5 ties the well to VIN while sampling and opens with M2, whose gate and source it shares. The well then keeps its sampled level on its own capacitance through the hold, so it sits at the held voltage and no junction on VHOLD can forward-bias, whichever way the input moves. VHOLD sees the well only through those junctions. With the well's own capacitance alone (about 30 fF, of which 15 fF is an estimate of the n-well to the substrate), M2's rising gate lifted the well by 0.45 V, and the VDDA coupling reached 0.358 mV at fast. C6 (11 x 11 um) limits the lift to 30 to 75 mV and the well's VDDA step to 22 to 32 mV, and the coupling is then 0.201 to 0.277 mV over the four corners from 0.6 to 1.6 V, against 0.189 to 0.259 mV with the well on VIN. In the same deck at slow and 1.05 V, a 0.5 V fall in the hold moves VHOLD by -0.002 mV and a 0.5 V rise by +0.023 mV. The pedestal changes by at most 0.10 mV from 0.6 to 1.6 V (0.12 mV before), and Ron is unchanged (2.64 kOhm at 1.6 V at slow). SAMPLE falls 0.6 to 1.4 ns before SAMPLE_B rises, so the charge of M4's falling gate leaves through M5 before it opens. Below about 0.7 V, M5 leaves the well up to 0.11 V above VIN at the end of sampling (slow_cold, after a step down from 1.6 V), where M2 does not conduct. An input that rises by more than about 0.45 V during the hold forward-biases M2's p+ on VIN into the well until the well follows, and that charge comes from VIN, not from VHOLD. On commit 526abcf the hold_droop bench gives the held code with the fall at tt and slow in both ranges, and VHOLD moves by -0.002 mV (doc/hold_droop.rst). The supply_step bench at slow then gives 0.622 LSB with the step at 1650 ns and 0.003 LSB at 200 ns, against 0.628 and 0.020 LSB on commit 3f748d9, and the agreement bench at slow still gives 0 codes, with the model's pedestal at -0.017 mV against -0.096 mV before (signoff sim, one run each).

3.11 Timestep too small at fast in the adc bench
   With C6 at 10 x 10 um, both adc runs at fast in the coarse range (0.6 V and 1.6 V, signoff sim) stopped with timestep too small on the VDD source, at RESET's fall and at SAMPLE's fall, and so did the same 150 fF as a plain capacitor. At 11 x 11 um the 1.6 V run passes and the 0.6 V run stops at RESET's fall of the measured conversion (4.386 us, commit 526abcf). The stop does not need the switched well. The old circuit with its well node tied to VIN through 1 Ohm, and M5 and the new capacitors on that node, stops as well (3.966 us), while the old circuit with 150 fF added on VIN or VHOLD runs through. Every stop is at the start of an edge of a logic bridge, which the solver reaches in 1 ns steps, and with a maximum step of 0.2 ns the same netlists finish with code 6 both before and after the change (trip code 6.234 and 6.269 periods), in 104 and 107 CPU seconds against about 35 s. The CI rows that simulate the sample-and-hold all ran on commit 526abcf (convert at every corner, supply_step at every corner and step time, and adc with ten mismatch samples at tt), and met their limits. The converter testbench's logic bridges now take 200 ps edges, as the clock did before it became digital (5.7). The same adc run at fast, 0.6 V coarse, then finished at the 1 ns step in 37 CPU seconds with code 6, as did the adc bench at fast at 0.6, 0.85 and 1.6 V in both ranges and supply_step at fast at every step time (signoff sim after the merge of this change). The model's block runs take the same edges, and the model's logic lead grew by the 50 ps of half an edge (6.5).

4. Control logic
================

4.1 RESET came through an inverter
   The kit's only set flip-flop is marked do-not-use, so Yosys put RESET on a reset flip-flop followed by an inverter. Set flip-flops are now mapped onto sg13g2_dfrbp_1 first, and RESET comes straight from its Q_N pin.

4.2 Every flop clocked twice in d_cosim
   An adc_bridge with in_low below in_high passes each clock edge as 0, x, 1, and Verilog takes both steps as rising edges. The wrapper holds each input's last known level through x, and the benches set in_low equal to in_high.

4.3 $isunknown in Icarus 13
   $isunknown on a concatenation of wires returned 1 with every bit known. Checks for unknown outputs use (^{...}) === 1'bx instead, which the reset test does.

4.4 Gate netlist shorted the inner reset to RST_N
   SPICE node names ignore case, so in the netlist written by OpenROAD's write_cdl the inner net rst_n and the port RST_N were one node. The reset synchroniser was bypassed and the flop that drives rst_n fought the RST_N source. A short ngspice run of the netlist alone showed SAMPLE rising at 35 ns against 55 ns in Icarus. flow/write_cdl.tcl now renames every inner net whose name matches a port or another net without regard to case, or is 0 or gnd (rst_n becomes rst_n_1), and stops if a clash remains. SAMPLE's rise and fall and RESET's fall (55, 375 and 395 ns) then match Icarus.

4.5 Reset never reached the testbench's flops
   In Icarus a variable initialiser such as logic RST_N = 0 gives no negedge event, so the asynchronous reset acted only at the first clock edge. The testbench starts RST_N unknown and drives it low at time 0.

4.6 Density rules on a lone block
   The kit's minimal KLayout deck reports global density and 800 um window coverage rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2) on ramp_ctrl alone, which has no fill of its own. Those rules hold for the assembled chip. flow/flow.py counts every other rule and prints each density item that it leaves out.

4.7 Codes depended on the reset history
   RESET rose at cycle 0 of the next conversion, 8 cycles after the counting window closed, so a back-to-back ramp was reset for 340 ns that ended on the tail of the previous ramp's fall, and the first conversion after a pause was reset for as long as the pause (see 6.1). RESET now rises at cycle 292, as the window closes, so every ramp is reset for at least 42 cycles and the ramp's top is 80 ns lower. SAMPLE keeps its timing, and the testbench's reference model checks RESET high at cycle 292 and low at cycle 291. In the adc bench at tt (commit b5e4081, schematic netlists with the extracted amplifier) the first conversion after power-up tripped at 116.46 clock periods and the back-to-back one after it at 116.33, 0.13 LSB apart. make history compares the first conversion after a 1 us pause with a back-to-back one at every corner (doc/reset_history.rst).

4.8 COMP glitch froze the count early
   An edge on VDDA kicks the integrator's ramp, and when the ramp is just below the held input it can carry COMP high for a few clock periods, let it fall and then rise again at the true trip. ramp_ctrl took the first synchronised high level of COMP in the counting window, so such a glitch froze the count early. A trip now needs the synchronised COMP high in CONFIRM consecutive clock samples (CONFIRM = 3, a localparam of ramp_ctrl), and the code is the count of the first of them. The trip is known only CONFIRM - 1 cycles after its first sample, so the counter is started that many cycles late and the count it freezes is that of the first sample, with no subtraction. A clean trip therefore reads the same code as before at every count, and a shorter high level leaves the counter running. A trip whose first sample is count 254 or 255 is confirmed in cycles 292 and 293, from COMP samples taken before the edge that raises RESET, and the result is still registered at cycle 299. A value above 3 would confirm the top counts from COMP under RESET. Before the repairs of 1.15, the supply_edge bench saw COMP glitches of up to 2.25 periods (tt), which three samples can still catch, and the full-range edges read 6 to 7 codes low on them. After the repairs it saw none at any corner in either range (runs of 1.15). CONFIRM = 3 is kept as a guard, and the bench's figures comp_glitches and glitch_max_periods show whether a later change brings glitches back. The logic testbench gave 0 failures in 137571 checks with glitches of one to CONFIRM periods at sub-cycle offsets near both ends of the window (make logic), and the planted fault logic_first_high, which takes the first high sample again, fails it. The flow gave 0 route violations, 4.718 ns of setup slack at slow and 0.139 ns of hold slack at fast (make flow), against 4.716 and 0.140 ns before the change (commit da17713).

5. Converter benches
====================

5.1 Operating point failed with the logic in d_cosim
   ngspice could not find the operating point of the whole converter. d_cosim presents its outputs as 0 during the operating point, so RESET was low and the integrator had no DC feedback, and the kit buffer on COMP made the remaining solve fail as well. The converter benches now ramp VDDA and the logic rail from 0 V over 200 ns and release RST_N at 1 us, which is also the real power-up order, so the operating point is the trivial one at 0 V.

5.2 Power bench too slow for 20 minutes
   The synthesised ramp_ctrl has 138 cells and about 1,800 transistors, and every clock edge costs time steps in all of them. The first power run did not finish in 20 minutes. The clock now starts with the release of RST_N at 0.5 us, the run stops after one whole conversion, and the bench is allowed 50 minutes. It then took 28.5 CPU minutes in the sign-off run on commit 95f2d36.

5.3 Power bench still above 10 CPU minutes
   The power bench now saves only the supply currents and voltages and takes reltol=1e-3 with trapezoidal integration. On one tree (commit 5bafaba with the extracted amplifier), the deck of the first cut gave 1.0098 mW in 1,692 CPU seconds, and the new deck 1.0129 mW in 741 CPU seconds, 0.3% apart. Gear at reltol=1e-3 took 806 s and read the 1.2 V rail at 64.1 uA against 72.0 uA, trapezoidal integration 74.6 uA. Two tighter settings stopped with "timestep too small" (a 2.5 ns print step, and trapezoidal integration with vntol=1e-4 and abstol=1e-10), and KLU was no faster. Power therefore misses its 10 CPU minute budget by about 2.5 minutes. It is still the longest single run of CI.

5.4 supply_step compared a conversion that was still settling
   The reference conversion came right after the first sampling of VHOLD from 0 V, whose edge disturbs the shared bias lines, and its ramp started 3.4 mV low and recovered with a 700 ns tail. That offset partly cancelled the response to the step, so the first drawn amplifier read 1.00 LSB at slow, 1650 ns, where a settled reference gives 1.23 LSB. ENABLE now drops during the first sampling phase and rises again 1 us later, so both conversions follow a sample of the same input and a 1 us pause. The run grows from 8.4 to 9.6 us, and its print step went from 0.1 ns to 0.2 ns, which moved code_shift_lsb by less than 0.001 LSB at fast and slow with the step at 1250 ns and 1650 ns and takes about 15% off each run.

5.5 Inductor servo stopped the ramp transient
   The opamp bench holds OUT near 0.85 V in the integrating connection with a 1 GH inductor from OUT to N. A transient with the bare inductor stopped at its first step with "timestep too small" on N. A series resistor set to 1 Ohm for the AC run and to 1e15 Ohm elsewhere takes the servo out of every other analysis.

5.6 CI over 30 minutes with the drawn amplifier
   The first CI run of the drawn amplifier (commit 31bc1f6, fresh clone, 8 cores) took 1,851 s, and 184 CPU minutes. Runs start in the order of the specification's rows, so power, the longest single run at 11.4 minutes, began 17.5 minutes in, behind 20 supply_step and 40 opamp runs. The opamp bench now leaves its two transients (the follower step and the coarse ramp for headroom) out of the mismatch samples, which only the psrr row reads, and supply_step takes the 0.2 ns print step of 5.4. The CI run of commit af72912 then took 1,768 s and 160 CPU minutes, with power starting 11.7 minutes in and taking 13.6 minutes of ngspice time beside the other runs.


5.7 Most of each converter run went on the clock's edges
   In the converter benches the 100 MHz clock reached ramp_ctrl's RTL only, through an adc_bridge, yet its analog pulse put four breakpoints in every period. supply_step at slow with the step at 1650 ns (signoff sim, commit 011787e, one run each) took 181 CPU seconds at its 0.2 ns print step, 103 s at 1 ns and 94 s at 1 ns with xtrtol=7, since ngspice lowers trtol to 1 as soon as any XSPICE device is present. The same run with the clock made by a digital oscillator (d_osc) took 34 s, with 11,035 time points against 27,875. code_shift_lsb moved by 0.0015 LSB from the 0.2 ns to the 1 ns print step. It moved by more, from 0.621 to 0.489 LSB, when the oscillator's edges fell 4.85 ns later than the pulse's, because that run's ENABLE edge coincided with a clock edge and the stepped conversion started one cycle later against the step. The converter testbench now makes the clock as digital events, rising at 5 ns and every 10 ns after, every converter deck sets xtrtol=7 and prints at 1 ns, and RST_N and ENABLE change between clock edges. The power bench keeps an analog clock, since its logic runs on transistors.

5.8 Every converter bench takes a warm-up conversion
   The adc bench read the first conversion after power-up, convert mixed a first conversion with back-to-back ones, and supply_step compared two conversions after pauses (5.4), while the model reads back-to-back conversions only. Each converter bench now runs one conversion that is discarded before those it reads, so every figure comes from the free-running state, and its measure fails a run without one. supply_step runs a warm-up, the reference and the stepped conversion back to back, and stops 2.2 us into the stepped one, past its trip at every corner, since code_shift_lsb is read from the trip times. With the clock of 5.7, supply_step at slow and 1650 ns took 37 CPU seconds, the adc bench at tt 30 s and convert at tt 52 s (signoff sim, commit b5e4081). supply_step read 0.628 LSB there, against 0.619 LSB on the bench of commit 011787e.

5.9 Power bench stopped in the logic
   With a warm-up conversion the power deck simulated 6.65 us of the whole converter with ramp_ctrl's 1,800 logic transistors. On the gate netlist with RESET at cycle 292 it stopped with "timestep too small" on the inverter that follows the trip flop, 2.27 us in, after 452 CPU seconds. One conversion of the logic alone took 552 CPU seconds, so the logic is most of the cost, and it does not depend on the analog history. The power bench now splits the circuit at ramp_ctrl's pins: a converter run with ramp_ctrl in Icarus and a warm-up conversion gives the macro's and the kit buffers' currents from both rails, and a run of ramp_ctrl's gates alone, loaded by the kit buffers on a rail of their own, gives the logic's current over one conversion, with COMP's edges placed in its cycle as the converter run gave them. The same logic run stopped with "timestep too small" on the same inverter at 2.9 us with plain trapezoidal integration, and passed at 1e-3 with xmu=0.4, which damps the trapezoidal rule's ringing, and with 2 fF on every net. xmu=0.4 read 72.4 uA, gear at 1e-4 71.5 uA and plain trapezoidal integration with the wire loads 75.4 uA (scratch decks of the logic run at tt, loaded machine). The logic run keeps xmu=0.4. At tt the two runs gave 0.924 mW from the converter and 0.087 mW from the logic.

5.10 mrst_long no longer moved the model's agreement
   The planted fault mrst_long lengthens the reset switch tenfold, so each ramp starts on a residue of the one before. It was caught by the agreement row because the model reads back-to-back conversions and the agreement bench's transistor conversion was the first after power-up. Once that conversion followed a warm-up (5.8), both saw the same residue, and the agreement bench at tt gave 1 code (limit 1) with the fault planted. The convert bench with the fault read 0 for 0.65 V at slow, and missed the function row there (headroom 0 codes) and the linearity row (19.4 LSB), so mrst_long is now aimed at the function row. A circuit fault that moves a figure of the model was then needed. The first one tried, cstart_on_out (the VSTART filter capacitor's bottom plate on OUT), read 102.9 LSB of INL in the fine range, but in the coarse range the model's block run at slow found no level that tripped at release and stopped, so CI's fault check counted no catch (CI run of commit 3f28fc9). That fault is kept, aimed at function_typ, where the coarse code span at tt falls 90.6% short, and the model's limit stands in signoff/pending (model_bent_ramp). The fault on the model is prebias_gate_swapped, MPRE's gate on RESET_B, so the pre-bias string draws current during the ramp and none in reset. The linearity bench at slow then read 2.13 LSB (fine) and 1.08 LSB (coarse) of INL, with the ramp 2.27 and 1.16 LSB below its line at 0.6 V (signoff sim in patched copies of commit 3f28fc9).

5.11 Slope bench runs in CI
   The slope bench runs forty times for the slope ratio and forty more under the planted fault c2_trim_plate, all as mismatch samples. At slow one run took 25.4 CPU seconds at a 2 ns print step and 18.2 s at 5 ns, with the ratio unchanged at 1.9972 and the deviations within 0.004 LSB. The bench is now a command bench, so that mismatch samples after the first leave out the fine ramps at trim codes 0 and 15, which only the deviation figures read. Ten samples at tt then took 104 CPU seconds.

5.12 CI inside its CPU budget
   CI of commit 011787e on a slower machine of this workplace took 63 minutes and about 350 CPU minutes, and the agreement bench at slow_cold passed its 8-minute limit. The changes of 5.7 to 5.11, the split power bench (5.9) and the opamp bench's mismatch samples that run only the supply rejection took the CI run of commit 82d18ee to 1,448 s on 8 cores and 88.1 CPU minutes (user and system time of .ci/run). The table below gives, for each bench and fault, the sum of its runs' times in that run, and the time limit of each run, which is now about three times the longest run of the bench in that run, the planted faults' included. Runs overlap beyond 8 cores while the two configurations and the faults run together, so the sums (114 minutes) exceed the CPU time. The earlier figures are those of the slower machine, read from its run folders.

   .. list-table::
      :header-rows: 1

      * - Bench or fault
        - Runs
        - Minutes, commit 011787e, slower machine
        - Minutes, commit 82d18ee
        - Longest run (min)
        - Limit (min)
      * - supply_step
        - 20
        - 134
        - 16.9
        - 1.05
        - 4
      * - convert
        - 5
        - 56
        - 7.1
        - 1.69
        - 8
      * - adc
        - 10
        - 42
        - 4.9
        - 0.52
        - 3
      * - slope
        - 40
        - 27, with c2_trim_plate
        - 9.2
        - 0.49
        - 3
      * - agreement
        - 4
        - 26, with mrst_long
        - 6.9
        - 2.16
        - 8
      * - opamp
        - 44
        - 23
        - 4.8
        - 0.89
        - 3
      * - power
        - 1
        - 19
        - 10.2
        - 10.2
        - 35
      * - startup
        - 8
        - 10
        - 2.0
        - 0.39
        - 3
      * - linearity
        - 2
        - 9
        - 4.1
        - 2.08
        - 15
      * - noise, flow, logic
        - 6
        - not given
        - 1.9
        - 1.17
        - 3, 6, 2
      * - amplifier (opamp.toml)
        - 40
        - not given
        - 5.3
        - 0.21
        - 3
      * - fault c2_trim_plate (slope)
        - 40
        - with slope
        - 16.1
        - 0.76
        - 3
      * - fault mrst_long (convert)
        - 4
        - with agreement
        - 9.2
        - 2.57
        - 8
      * - fault cstart_on_out (convert)
        - 2
        - new
        - 4.3
        - 2.13
        - 8
      * - fault prebias_gate_swapped (linearity)
        - 2
        - new
        - 7.1
        - 4.79
        - 15
      * - fault kick_gate_vss (startup)
        - 8
        - new
        - 4.3
        - 0.63
        - 3

5.13 Edges placed against a trip that the deck cannot know
   The supply_edge bench needs each edge a set time before the trip of 0.85 V, and the trip moves by 50 periods between fast and slow. It is a command bench that first runs one clean conversion and reads its trip, then writes a deck of ten conversions in one run: a warm-up, the clean reference, three pairs whose first conversion takes a 300 mV edge inward from the corner's VDDA and whose second takes the return edge, each 150, 50 or 10 ns before the trip, and a pair with edges from 3.0 V to 3.6 V and back 70 ns before it. A trip is read from the COMP edge whose period is the code on the CODE bus, so a glitch that ramp_ctrl takes counts and one that it rejects does not. The first version placed four pairs (150, 70, 30 and 10 ns) after a warm-up and a reference, and one run took 221 CPU seconds at tt (signoff sim, schematic netlists with the extracted amplifier, commit 6eb6607). With the integrator extracted the same run took 276 s, and five runs of it made 23 of CI's CPU minutes, so the bench now places its edges from one conversion after power-up, whose trip lies within a period of the back-to-back one, and steps at three moments.

5.14 Operating point of the supply-path deck
   The supply_path deck holds OUT at N plus 0.26 V with the amplifier bench's inductor servo, and at slow, slow_cold and fast its operating point failed gmin and source stepping in some runs, after which ngspice went on from a state with OUT near 2.5 V or near VSS. The AC shares of such a run were nonsense (CC alone near 100%). The deck now sets rshunt to 1 TOhm, which is far below every node's admittance at 1 MHz and gave the servo's level within 3 uV at every corner in both ranges, and the bench fails a run whose operating point misses the servo's level by more than 1 mV.

5.15 CI over 30 minutes with the drawn integrator
   With supply_edge and the integrator's configuration in it, the CI run of commit 638096f here (fresh clone, 8 cores, empty HOME, no lock beside it) took 1,905 s and 171 CPU minutes, and that of commit 8655989, with KLU on the transient and AC decks, 1,846 s and 134 CPU minutes. The workplace's CI run of commit 8655989 ended after 1,814 s with make's error from the signoff target; the part of its output on record shows the amplifier's and the integrator's configurations passing and make's error, not the converter's log, so what failed there was not seen, and the same commit passed here. make test now prints the verdicts and every failed or erroring item after the logs, so that the tail of a run names what failed.

   The power run set the wall time. Its logic run, ramp_ctrl's 136 cells on transistors over one conversion, took 15 to 16 minutes beside the other runs, and 889 s in a scratch copy of its run folder with two other runs beside it. ngspice's rusage over the first 30 periods gave 84% of the time in loading the devices, about four Newton iterations a time point, and the whole run takes about 35 time points a clock period, most of them at the clock's breakpoints. Step control did not shorten it: a truncation tolerance of 20, vntol of 1e-5 with abstol of 1e-10, a charge tolerance of 1e-13, a relative tolerance of 2e-3, or all of them together took at most 15% off and moved the current by up to 1.8% from the present settings' 76.5 uA (gear at 1e-4: 74.9 uA), a 5 ns print step took nothing off, KLU took 11% off, and a clock with tanh edges and no breakpoints stopped with "timestep too small" in the logic (scratch decks over the first 60 periods at tt). The same scratch run on the gate netlist from before the confirmed trip of 4.8 took 180 s against 191 s, so the time is the logic's size, not that change.

   Runs start in the order of the specification's rows, and power is the ninth, so in commit 8655989 it started 6.4 minutes in, behind 111 runs of convert, slope, supply_step, opamp and linearity and beside the 80 runs of the two short configurations, ran alone from 14 minutes on, and left the planted faults, which wait for the converter's table, to end the run 4.5 minutes after it. make test now starts the converter's configuration alone, runs the Python tests and layout/rules.py beside it, and starts the two short configurations once the converter's last bench has started, at a lower priority, on a third of the cores each; and the logic run resets in 40 ns rather than 500 ns. In the CI run of commit 5103fda (fresh clone, 8 cores, empty HOME, the lock beside it) power started 4.9 minutes in, and the run took 1,640 s and 139.6 CPU minutes: within both aims, by 2.7 minutes and 10 CPU minutes. A first run of that scheduling (commit bbf1fc2, the short configurations on one core each from the start) gave no figure for power, because its logic run was ended from this session by a name match meant for a scratch run; it took 1,449 s to its end and showed power starting 6.2 minutes in.

   Three more CI runs followed here. Commit 53f5d21 (measure fix of 5.16) took 1,804 s and 151 CPU minutes with the same table line for line: the machine ran about a tenth slower than an hour before, and power's logic run took 18.6 minutes while the two short configurations' six runs shared the cores at nice 5. The short configurations now run at nice 10, with time limits of 12 and 9 minutes for the ramp and amplifier benches, since their runs may wait, and c2_unit_plate moved from the integrator's ramp row (40 runs) to the converter's function_typ (2 runs). Commit 9138dd4 then failed on a planted fault's build (5.18) after 1,751 s and 148.7 CPU minutes. Commit b5d508a took 1,596 s and 130.4 CPU minutes and passed, with power starting 4.2 minutes in and taking 15.0 minutes, and the faults the last 6.5 minutes.

   The table gives, for each bench and fault, the sum of its runs' times and its longest run in the CI runs of commits 8655989 and b5d508a, and its time limit. Runs overlap beyond 8 cores, so the sums exceed the CPU time. The power run's limit is raised to 45 minutes, about three times its longest run, as the other limits are.

   .. list-table::
      :header-rows: 1

      * - Bench or fault
        - Runs
        - Minutes, commit 8655989
        - Longest (min)
        - Minutes, commit b5d508a
        - Longest (min)
        - Limit (min)
      * - power
        - 1
        - 16.2
        - 16.17
        - 15.0
        - 15.02
        - 45 (was 35)
      * - supply_step
        - 22
        - 20.4
        - 1.14
        - 19.3
        - 1.05
        - 4
      * - supply_edge
        - 5
        - 16.1
        - 3.40
        - 16.6
        - 3.39
        - 20
      * - slope
        - 40
        - 15.5
        - 1.30
        - 7.1
        - 0.37
        - 3
      * - convert
        - 5
        - 15.0
        - 3.09
        - 6.9
        - 1.45
        - 8
      * - agreement
        - 4
        - 8.3
        - 2.34
        - 8.4
        - 2.26
        - 8
      * - adc
        - 10
        - 7.0
        - 0.82
        - 7.3
        - 0.86
        - 3
      * - linearity
        - 2
        - 5.1
        - 2.55
        - 5.5
        - 2.79
        - 15
      * - opamp
        - 44
        - 4.8
        - 0.70
        - 5.6
        - 0.85
        - 3
      * - startup
        - 8
        - 2.2
        - 0.38
        - 2.6
        - 0.50
        - 3
      * - flow, noise, logic
        - 6
        - 3.0
        - 1.68
        - 3.4
        - 1.70
        - 6, 3, 2
      * - ramp (integrator.toml)
        - 40
        - 15.4
        - 0.86
        - 12.2
        - 1.73
        - 12 (was 4)
      * - amplifier (opamp.toml)
        - 40
        - 10.9
        - 0.63
        - 10.1
        - 1.37
        - 9 (was 3)
      * - fault mrst_long (convert)
        - 4
        - 8.3
        - 2.83
        - 12.6
        - 3.45
        - 8
      * - fault prebias_gate_swapped (linearity)
        - 2
        - 7.0
        - 4.26
        - 9.9
        - 6.47
        - 15
      * - fault cstart_on_out (convert)
        - 2
        - 6.5
        - 3.25
        - 7.4
        - 3.71
        - 8
      * - fault kick_gate_vss (startup)
        - 8
        - 5.1
        - 0.68
        - 6.5
        - 0.89
        - 3
      * - faults logic_one_flop_sync, logic_first_high (logic)
        - 2
        - 0.1
        - 0.06
        - 0.1
        - 0.05
        - 2
      * - fault c2_unit_plate (ramp, integrator.toml)
        - 40
        - 7.3
        - 0.36
        - moved to function_typ
        - 
        - 4
      * - fault c2_unit_plate (function_typ, adc.toml)
        - 2
        - new
        - 
        - 6.5
        - 3.28
        - 8
      * - fault c2_unit_on_out, c3_plates_swapped (LVS)
        - 
        - seconds
        - 
        - seconds
        - 
        - 

5.16 supply_edge read the settled ramp before 10 ns
   Since commit 14452c5 the supply_edge bench places its edges from the trip of one conversion after power-up (5.13), while its measure took each edge's moment from the trip of the clean back-to-back conversion in the same run. At slow the two trips lie 3.7 ns apart, so the measure read the ramp from 6.3 ns after each edge, where the kick's tail is still 2.4 mV, and for the edges 10 ns before the trip its window ran backwards from there to the trip. The CI run of commit 5103fda printed 2.41 mV of settled ramp at slow, above the aim of one fine LSB, though the ramp was 1.10 mV off its clean waveform at 10 ns after the edge. The measure and the edge plot now take each edge's start from the run's own VDDA (its mid-level crossing less half the edge time), and read an edge 10 ns before the trip at 10 ns after it alone. From the waveforms of that CI run the settled ramp is then 1.04, 1.10, 1.01 and 1.22 mV at tt, slow, slow_cold and fast, and the code shifts and kicks are unchanged within 0.01 mV. The row's figure, the code shift, never depended on the edge's moment.

5.17 make datasheet stopped in a fresh clone for want of the edge plot
   In a fresh clone of commit 5103fda, after make test, make datasheet ran make temperature first as it should (M15), and then stopped with "doc/datasheet_edge.png is missing; run make edge_plot", because the plot had never been committed. It is committed now, drawn from that CI run's tt folder by commands/edge_plot.py, and make datasheet then wrote the datasheet in the same clone.

5.18 A planted fault's build failed in the kit's PCell library
   The CI run of commit 9138dd4 here ended with SIGNOFF FAIL on the converter: the build of prebias_gate_swapped stopped in the kit's PCell library with "FileNotFoundError: /tmp/via_stack_code_pre.py", which signoff rightly counts as no catch. The library writes each preprocessed PCell module into the temporary folder under a fixed name, imports it and deletes it, and the planted faults' builds (make -B layout netlists, five of them at once) run klayout side by side, so one run deleted another's file. Six clones running make -B layout at once failed in 2 of 4 trials (bondpad_code_pre.py each time). Each klayout run of the layout rule now gets a temporary folder of its own (TMPDIR from mktemp -d, removed after it), and the same test passed in 5 of 5 trials. The workplace's CI run of commit 8655989, whose converter log is not on record (5.15), most likely failed the same way; the second drawn cell doubled the klayout runs in each build.

5.19 supply_edge left the window of a full-rail step untested
   A 1 ns step of VDDA from 3.0 V to 3.6 V, half done 25 ns before the trip of 0.85 V at tt, moved the fine code by 1.74 LSB with no COMP glitch, yet every supply row passed. supply_step steps the rail in 100 ns, which moves the code by about 0.2 LSB. supply_edge took 300 mV edges at 150, 50 and 10 ns before the trip, which kick the ramp half as far, and took its full-rail pair 70 ns before the trip only. None of them placed a full-rail 1 ns edge in the window of about 15 to 35 ns before the trip in which the kick carries the ramp past the held input. The bench now takes six full steps in the fine range, from 3.0 V to 3.6 V in 1 ns with the edge half done 15, 20, 25, 30 and 35 ns before the trip of a clean conversion at 3.0 V and in 10 ns 30 ns before it, each in a conversion of its own and read against a clean conversion at 3.0 V in the same run, and the row supply_edge_full holds them to 1 LSB at every corner. The full-rail pair at 70 ns is gone, and the coarse run takes no full steps, since its LSB is twice the fine one against the same kick. On the circuit of commit a17652a the row read 1.74, 1.71, 1.58 and 1.80 LSB at tt, slow, slow_cold and fast (worst 25, 35, 30 and 20 ns before the trip), with a kick of 7.8 to 8.7 mV within 10 ns of the step, and the 300 mV row gave its CI figures to 0.01 LSB (signoff sim of the supply_edge bench, amplifier and integrator extracted).

5.20 CI over its aims on a slower machine
   The CI run of commit 32c6130 (fresh clone, 8 cores, empty HOME, no stdin, the lock beside it) took 2,199 s and 213.5 CPU minutes, past both aims, with SIGNOFF PASS on all three configurations. The CI run of commit a17652a, before the full-rail steps of 5.19 and the repair of 1.19, took 2,420 s and 211.7 CPU minutes on the same machine straight after it, against 1,596 to 1,804 s and 130 to 152 CPU minutes for the same work in the earlier runs of 5.15, so the machine ran about 1.4 to 1.6 times slower, and the change adds about 2 CPU minutes. The six full steps add five conversions to each fine supply_edge run, but the slow corners take their reference conversion as the clean one, the coarse run drops the old full-rail pair, and the supply_edge runs, 6.8 minutes at most here, end before the power run, which started 9.9 minutes in and took 18.1 minutes. The planted faults took the last 8.6 minutes. Nothing was changed for the machine's speed.

6. Model
========

6.1 Back-to-back conversions start higher than the first one
   The 340 ns reset ends on the follower's tail from the previous ramp, about 80 ns long, so back-to-back reset levels are 4.6 to 6.5 mV higher than after a long reset (1.4 mV at fast). The adc bench measures the first conversion after power-up and trips 0.03 to 0.26 LSB later at 0.85 V than a back-to-back conversion would. The model's block run starts with a settling conversion that is discarded and takes every table from back-to-back conversions, which is how the converter runs. The agreement bench therefore shows this difference in trip_error_lsb (up to -0.246 LSB at slow), and the integer codes agree at every corner.

6.2 Bottom codes missing below the input range
   The first linearity runs gave 3.03 LSB (fine) and 5.03 LSB (coarse) of INL at slow over the transitions 1 to 255, at the trimmed code 1. In back-to-back conversions the ramp leaves RESET 14.7 mV above its fitted line, dips 12 mV within 30 ns and meets the line after about 100 ns. A held input below the ramp's start trips as soon as RESET releases the comparator, and inputs just above it are crossed only after the dip, so fine codes 2 to 6 and coarse codes 1 to 5 never appear. Two back-to-back transistor conversions at tt confirm it (0.5885 V read 1 and 0.5900 V read 6). The codes lie below the 0.6 V bottom of both input ranges, which the zero point of 0.58 V keeps clear. The linearity bench now gives INL and DNL over the transitions from the first one at or above 0.6 V to 255 (0.21 and 0.36 LSB at slow), and prints the figures over the transitions 1 to 255 and the count of missing codes beside them. The missing codes stand in signoff/pending (bottom_codes). Moving the return switch MRET above the trim string, so that the string stays near its ramping voltages in reset, changed the start lag by less than 0.4 LSB (slope bench at slow, codes 1 and 7, one run each), so it was not kept. The dip comes from the amplifier and the reset switch at the ramp start (see 2.3), and its cure is left open.

6.3 Code rule one count low at fast
   The first rule from trip time to code gave 93 for the adc bench's trip code 93.94 at fast, where the logic read 94. It left out the 1 ns output delay that d_cosim gives ramp_ctrl by default. The rule now adds a clock-to-RESET lead of 1.111 ns, which the agreement bench prints beside the latency that it measures in its own transistor conversion.

6.4 Bottom codes after RESET at cycle 292, and three attempts at them
   Re-measured with the model's block runs (signoff sim of linearity at slow, coarse = 0 and 1, commit 7e4845e, trim code 1), the fine range missed 4 codes with 3.58 LSB of INL and of DNL over the transitions 1 to 255 (first code at or above 0.6 V: 11), and the coarse range missed 4 codes with 2.84 LSB of INL and 0.94 LSB of DNL (first code 8). The block run's deck with N and VSTART saved (back to back, slow, code 1) put the ramp 11.8 mV (5.0 LSB) above its fitted line when RESET fell in the fine range and 24.1 mV (5.2 LSB) in the coarse range, and it dipped 9.9 and 10.0 mV to its lowest at 28 ns while N fell 15 mV, 5 mV below its ramping sag, and met the line after about 100 ns. The line lies below the reset level because N must sag by slope/(2 pi GBW) before the first stage carries the compensation current, about 10 mV fine and 17 mV coarse at slow, and the ramp can only reach that line by falling. With the pre-bias of 2.8 (commit e22aaf9), the same bench gives 4 and 3 missing codes, 3.78 and 2.27 LSB over 1 to 255, and the ramp starts 5.1 LSB above its line and dips 8.3 mV within 25 ns (fine). Three attempts followed, and none kept both the row and every code.

   Attempt 1, more pre-bias: the pre-bias string of 2.8 made 0.8 of R_int, so that it draws 1.25 times the ramp current at every code. The linearity bench at slow (signoff sim, trim code 1) gave every code in both ranges, with 2.60 and 1.88 LSB of INL and 0.43 and 1.40 LSB of DNL over 1 to 255, but 1.55 and 1.47 LSB of INL from 0.6 V, so the row failed: the output stage starts above its ramping current, and the ramp lags its line by 1.57 LSB (fine) at 0.6 V, which is the lag of 2.3 come back. Block-run decks of the old string at shares of 1.0, 1.25 and 1.5 showed the same trade: the dip goes at 1.25 and above, and the ramp then starts 4.7 to 5.0 LSB above its line and joins it only after 200 to 300 ns.

   Attempt 2, a start charge: 200 fF (CINJ) from N to a node tied to OUT in reset and returned through 500 kOhm to RRET, so that when RESET falls CINJ draws VSTART x 200 fF from N over about 100 ns and OUT rises by that charge over C while N sags, with the pre-bias at 7/4 of the ramp current and MPRE at the top of the string. Block-run decks at slow, tt and fast (back to back, codes 1, 7 and 15) gave a rising ramp at slow that kept within 2.1 LSB (fine) and 1.0 LSB (coarse) of its line, but at tt and fast the ramp led its line by 2.0 and 1.3 LSB at 20 ns and then dipped 1.4 and 1.9 mV at 40 ns, so codes went missing there, and MPRE's charge at the top of the string dropped OUT by 43 to 57 mV for 3 ns when RESET fell.

   Attempt 3, a start charge and a larger pre-bias: CINJ of 150 fF, MPRE at the bottom of the string with 10 um trim switches, and a pre-bias of twice the ramp current. Block-run decks gave every code at all four corners in both ranges (least DNL -0.50 LSB, slow, coarse), and the linearity bench at slow gave no missing code in either range, but 1.14 LSB of INL from 0.6 V in the fine range, so the row failed (coarse 0.28 LSB), and 6.72 and 1.88 LSB over 1 to 255, because the ramp starts below its line and leads it by 1.6 LSB at 40 to 75 ns. The injected charge also raised the fine zero point by 10 mV to 0.590 V (first code in range 5), which leaves too little of R2's margin below 0.6 V.

   A fourth try in block-run decks only, a 10 or 20 fF capacitor from RESET to N with a pre-bias of 1.0 or 1.25 times the ramp current, so that N drops by its sag while RESET falls, sent N 34 to 59 mV down at slow and then 1 mV above its sag at 30 ns, so the ramp led its line by 2.6 to 3.6 LSB at 20 to 50 ns, and tt lost a code in two of the three cases.

   The design keeps the pre-bias of 2.8 (4/7 of the ramp current) without a start charge, and the row keeps its definition from the first transition at or above 0.6 V, with the figures over 1 to 255 printed beside it. bottom_codes stays in signoff/pending with these three records. A cure needs the ramp to start on its line: either N sags at once when RESET falls, which is a matter of the amplifier, or counting starts after the sag, which is a matter of ramp_ctrl and of the zero point.

6.5 Logic lead of the digital clock
   With the clock of 5.7 the agreement bench at tt measured 1.179 ns from the clock edge to RESET's fall at the macro, against 1.240 ns from the model's lead of 1.111 ns and the buffer's 0.129 ns. The lead is now 1.101 ns, the oscillator's 1 ps, d_cosim's 1 ns output delay and half of the 200 ps edge that the logic bridges took after 3.11, and the code rule adds 9 ps because COMP enters the logic through a 10 ps adc_bridge while the clock arrives after 1 ps. The agreement bench at tt then measured a latency of 1.250 ns against the model's 1.251 ns, a trip_error_lsb of -0.016 LSB and equal codes (116). The lead enters only the integer code rule.
