.. ===========================================================================
.. design_review.rst  review findings of the plan and their coverage
.. ===========================================================================

=================================
tumble-ramp design review record
=================================

1. Findings
===========

The plan was reviewed against the specification by working concrete cases through it. Each finding below has its failing case, its severity, the fix that the plan adopted and the test or run that covers it. A run named here was made once outside CI unless the table says CI.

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
     - RUN_R2
   * - R3
     - supply_step at slow_cold: the ramp current flows through the reset switch, so the ramp start moves with its VDDA-dependent Ron.
     - Serious
     - A series switch opens R_int in reset, and the reset switch has a half-size dummy.
     - RUN_R3
   * - R4
     - A VDDA step during the ramp, just before the 0.85 V trip, with a budget that spent exactly one code.
     - Serious
     - supply_step takes the step at five times, compensation returns to the folding node, Ch is 8 pF and level_up is held to 1 ns of delay change.
     - CI: supply_step at every corner and step time (signoff run).
   * - R5
     - Integer codes add 0 or 0.5 LSB to the mid-point error, so a real bow of 0.7 LSB fails linearity_typ.
     - Serious
     - The bow is budgeted at 0.5 LSB at typical, and every bench that prints codes prints fractional trip codes beside them.
     - RUN_R5
   * - M1
     - Without the swing device M18, M13's gate puts the output floor near 1.0 V.
     - Minor
     - M18 lowers M13's gate so OUT stays saturated from 0.45 V.
     - RUN_M1
   * - M2
     - At power-up with OUT and N at 0 V the diode-connected half of the input stage can starve.
     - Minor
     - The folding sources carry at least 1.3 times the tail current.
     - RUN_M2
   * - M3
     - A PMOS comparator pair at 3.0 V and -20 C leaves 0.25 V for its tail at 1.75 V common mode.
     - Minor
     - One long tail device, the pair's well tied to its sources, and a stated range of 0.6 to 1.6 V.
     - RUN_M3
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
     - RUN_M6
