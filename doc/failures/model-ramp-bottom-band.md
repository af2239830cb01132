# The model's ramp at fast, N = 12, made no hop; started in the bottom band it lost lock at the hop

**Tried:** the model bench's thermal ramp (0 to 100 C in 1 ms, on the whole logic) at ff_0p735v_0c, N = 12.
The bench starts the ramp in the band whose lock code at 0 C is nearest the hop threshold that the drift
drives the integrator toward, among bands 1 to 14.
**Seen:** CI's run of 2026-12-21: 3.0 GHz is held at 0 C in bands 0 (18.24 codes), 1 (11.47) and 2 (5.00);
the bench started in band 1, the drift of about 10 codes over the ramp reached no threshold, and the row
ramp_hops read 0 (ramp_err 3.7 ps, nothing lost). A scratch run with band 0 allowed for an upward drift
started at 18.26 codes and hopped once, at 75.7 C, but the logic's lock was lost at the hop (ramp_lost 1,
the model's error then hundreds of ns while it relocked).
**Cause:** the first: the bench's band choice leaves out the end bands whichever way the drift runs, though
only the band at the far end of the drift has no band to hop to. The second: not found yet; the step
measurement and the loss detection of the logic in its bottom band (no band k-1 to count) are the suspects.
**Fix (done):** the loss was not a bottom-band fault: the forced loss that starts the ramp never fired,
since mid-code lay only 2.24 codes from band 0's lock code, so no hop step was measured (doc/failures,
model-ramp-band0-start-within-gear). The bench now starts an end band six codes from its lock code, and an end
band measures the step of the pair next to it (logic-end-band-no-neighbour-step). The model bench at ff,
N = 12 then hopped once with lock held (ramp_hops 1, ramp_lost 0, ramp_err 24.6 ps; 2026-12-21).
