* ============================================================================
* ramp_gen.spice  Miller integrator with its amplifier
* ============================================================================

.subckt ramp_gen VDDA VSS VREF RESET RESET_B COARSE COARSE_B OUT NB NC PB PC VDD TRIM3 TRIM2 TRIM1 TRIM0
xintegrator VDDA VSS VREF vstart n OUT RESET RESET_B COARSE COARSE_B VDD TRIM3 TRIM2 TRIM1 TRIM0 integrator
xopamp      VDDA VSS vstart n OUT NB NC PB PC opamp
.ends ramp_gen
