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
     - Not run yet. The trim is not built in the first cut and stands in signoff/pending (trim).
   * - R2
     - tt, VIN at or below the zero point: COMP is still high from the last conversion, so no edge comes and the code reads 255.
     - Serious
     - RESET clears the comparator, the counter starts L cycles after RESET falls, a COMP already high gives code 0, and Vz is 0.58 V.
     - adc at 0.58 V and 0.60 V, fine range, tt and fast: codes 0 and 10 at tt and 0 and 8 at fast, with fractional trip codes 0.84, 10.43, 0.63 and 7.90, so an input at the zero point reads 0 and never wraps to 255. The ten mismatch samples at 0.60 V are not run yet.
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
     - A scratch deck of the amplifier alone found M12 to M15 saturated for OUT from 0.43 V to 2.03 V at VDDA 3.0 V at every corner, the least margin being 0.04 V (M13, slow, OUT 0.45 V). The opamp bench does not print these margins yet.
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
     - Not run yet. The operating-point listing at fast comes with the corner work.
   * - M5
     - RST_N's release is not synchronised.
     - Minor
     - Asynchronous assertion and release through two flip-flops, with an input delay on RST_N in the flow.
     - The two-flop release is in rtl/ramp_ctrl.sv. The flow and its recovery and removal slack are not built yet (signoff/pending, flow).
   * - M6
     - The power run with ramp_ctrl on transistors takes over 10 minutes, and CI needs about 250 CPU minutes.
     - Minor
     - The power bench gets 20 minutes, and planted faults aim at short rows.
     - Run on commit 95f2d36, timed from the run folders: one conversion (adc) 74 to 83 s, convert 146 to 164 s, supply_step 118 to 149 s, power 1708 s. The power bench needed more than its planned 20 minutes, so it has 50. The whole signoff run took 36 minutes on 8 cores and about 105 CPU minutes.
