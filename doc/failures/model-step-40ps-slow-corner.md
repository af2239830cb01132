# A 40 ps step over 100 cycles reads no DAC contrast at ss

**Tried:** the issue's step for model_match on the model alone at every corner, N = 16, in the loop bench's
new step scenario. The loop tracks from release, takes the gear's settings before edge 65 and the step before
edge 66, with the -3 sigma skew and the architecture's noise. The step was 40 ps with a 100-cycle window, and
the figure was taken against the model with its DAC step 1.3 and 0.7 times (Phase-step study, Runs).
**Seen:** the contrast (the smaller of the two, smallest over 4 seeds) was 37.3 / 10.5 / 26.7 % at tt / ss / ff,
against the 20 % it must exceed. The floor between seeds was at most 10.7 %.
**Cause:** at ss the gear slews delta 0.48 ps a cycle (K 0.61 % a code, alpha 10 LSB), so 40 ps turns around
about 94 cycles after the step. Until then the integrator ramps at alpha a cycle whatever the DAC's gain.
**Fix:** a 32 ps step over 95 cycles. Its turnaround comes at about 77 cycles at ss. The contrast is at least
36.1 % and the floor at most 12.9 % at every corner (Phase-step study, Results).
