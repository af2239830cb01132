# The ramp started in band 0 at mid-code acquired without a loss, so it had no hop step and lost lock at the rail

**Tried:** the model bench's ramp at ff_0p735v_0c, N = 12, started as the bench starts every ramp: the preset
start in the chosen band (band 0 here, lock code 18.24 at 0 C) at mid-code, counting on a forced loss of lock
to run the logic's fine search and step measurement in that band (doc/failures, model-ramp-bottom-band).
**Seen:** the scratch run: integrator 18.26 codes at the ramp's start, one hop at 75.7 C, ramp_lost 1. Staged
on the logic's RTL bench (its behavioural ring with band 0 at 18.24 codes, the model's settings): 3000 cycles
after release lock 1, integrator 18.258 codes, loss count 0, up_ok 0 (states 0 5 6: no search); under a slow
drift the integrator reached 28 codes with no hop, sat on the upper rail, the 256-cycle loss window fired,
and the fine search and step measurement in band 0 were followed by acquisition at the rail and a hop:
1,764 cycles unlocked, one loss, states 6 3 4 7 5 6.
**Cause:** mid-code is only 2.24 codes from band 0's lock code. Unscaled (no K measured at a preset start),
the gear walks 2 codes in its 64 edges (16 LSB an edge) and the tracking alpha another 1.1 codes before the
first loss window ends, so the loop locked at once and the forced loss never came; the preset start
measures no step, so the drift had none. The logic has no bottom-band fault here.
**Fix:** the bench starts the ramp RAMP_FORCE_CODES (6) from the lock code, away from the drift's rail,
whenever mid-code is nearer than that (mid-code otherwise, as before); it may now start in band 0 for an
upward drift (band 15 for a downward one). RTL case "bottom band" starts the same way.
