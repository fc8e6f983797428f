* ============================================================================
* tumble_ramp.spice  analog macro of the single-slope converter
* ============================================================================

.include ramp_gen.spice

.subckt tumble_ramp VDDA VDD VSS VIN VREF SAMPLE RESET COARSE COMP TRIM3 TRIM2 TRIM1 TRIM0
xbias       VDDA VSS nb nc pb pc bias

* Control lifted to VDDA
xsample_up  VDDA VDD VSS SAMPLE sample_h sample_h_b level_up
xreset_up   VDDA VDD VSS RESET  reset_h  reset_h_b  level_up
xcoarse_up  VDDA VDD VSS COARSE coarse_h coarse_h_b level_up

* Signal path
xsample     VDDA VSS VIN vhold sample_h sample_h_b sample_hold
xramp       VDDA VSS VREF reset_h reset_h_b coarse_h coarse_h_b ramp nb nc pb pc
+           VDD TRIM3 TRIM2 TRIM1 TRIM0 ramp_gen
xcompare    VDDA VDD VSS ramp vhold reset_h reset_h_b COMP nb nc pb pc comparator
.ends tumble_ramp
