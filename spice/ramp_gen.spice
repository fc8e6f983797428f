* ============================================================================
* ramp_gen.spice  Miller integrator with its amplifier
* ============================================================================

.subckt ramp_gen VDDA VSS VREF RESET RESET_B COARSE COARSE_B OUT NB NC PB PC
xintegrator VDDA VSS VREF vstart n OUT RESET RESET_B COARSE COARSE_B integrator
xopamp      VDDA VSS vstart n OUT NB NC PB PC opamp
.ends ramp_gen
