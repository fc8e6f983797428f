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
   The loop broken at the inverting input showed 96 degrees of phase margin, yet a transient step grew into a 1.6 V limit cycle near 200 MHz. The compensation capacitor into the folding node closes a local loop (OUT, CC, folding node, M6, node 3, M16, M15) that was not seen from the inverting input. M5 and M6 were widened so that their gm is about three times that of the input pair, M15 was given L = 1 um, 1.5 pF (C3) was added from node 3 to VDDA, and CC was set to 2.5 pF. That local loop is now checked by breaking it at the gate of M15 and by transient steps.

1.2 Output stage latched off at power-up
   The gate of the PMOS cascode M14 was first biased from a mirror of the dummy output current. With M14a off there was no dummy current, so the gate stayed at VDDA. It is now fed from an NB unit (M20, M21) through R19 and a copy of M14a.

1.3 Bias start-up released with zero current
   After 4 pF was added on NC, NB floated up through MPC1 while NC was still low, so a start-up sense that watched NB alone turned the injectors off too early. A cascode (MS5) on NC was added in the sense path, so the start-up releases only when both NB and NC are up.

1.4 Offset of 3.5 mV from plain folding sources
   The NB units under the folding nodes have about twice the gm of the input pair, so their mismatch dominated. The folding sources are now copies of the bias cell's degenerated 4-unit device with its resistor, which gives 1.65 mV offset sigma over 20 mismatch seeds at tt.

1.5 Supply gain of 30 mV/V at 5 MHz
   VDDA reached NC, a node of about 60 kOhm inside the bias, and moved the folding nodes. 4 pF from NC to VSS and 2 pF from PB to VDDA bring it to 4.9 mV/V at tt. The goal of 3.2 mV/V over 1 to 5 MHz is still missed (4.4 to 14.1 mV/V, worst at slow).

1.6 Output floor of 0.53 V at slow
   With the first sizes M12 and M13 left saturation above the ramp start. They were widened and R18 reduced, so every output device stays saturated from 0.43 V to 2.03 V at VDDA 3.0 V.

2. Integrator
=============

2.1 Slope ratio of 1.983 with the real amplifier
   With equal C1 and C2 the coarse-to-fine ratio was 1.9833 at tt, against 1.9996 with an ideal amplifier. The summing node N sags below VSTART by the slope divided by the amplifier's unity-gain angular frequency (about 5 mV fine and 10 mV coarse), so the faster coarse ramp draws 0.85% less current. C2 was given a fifth, small unit of 72 fF (1.45% of C1), which brings the ratio to 1.997 at tt and leaves about 0.25% of spread as the unity-gain frequency and the RC product move over the corners. R_int was shortened to 4 x 60.7 kOhm to put the fine slope back at 0.2343 V/us.
