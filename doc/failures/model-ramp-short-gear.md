# The ramp's start lost lock a second time after its fine search

**Tried:** the ramp's start (a forced loss of lock, then the logic's fine search and step measurement in the
band near the rail) with acq_cyc = 4, the preset start's gear length.
**Seen:** lock never came; a second loss 256 cycles after acquisition began (integrator walking 20.00 to
20.55 codes), then the band search moved to another band, and the run reached the ramp unlocked.
**Cause:** acquisition starts at the fine search's whole code, up to half a code from lock; the tracking
alpha (1 LSB a cycle once scaled by K) needs about 280 cycles to walk it, so the decisions stay one-sided
through the first 256-cycle loss window.
**Fix:** the ramp run uses the logic's own gear length (64 edges at the gear's gains, the interface's value,
as the cold start), which closes half a code within the gear; lock came 64 cycles after acquisition began.
