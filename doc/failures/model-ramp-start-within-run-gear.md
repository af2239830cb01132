# The run gear walked the ramp's start to lock, so the forced loss never came

**Tried:** the run gear at its reset values (16 one-sided decisions, alpha 16, beta 32) with the model bench's
ramp start as it was: the preset start 6 codes (RAMP_FORCE_CODES) from the lock code.
**Seen:** signoff sim of the model at ss_0p665v_100c, N = 18 (run gear-model-ss): lock code 20.53 in band 12,
start 14.53; at the ramp's start lock 1 and loss count 0 (no forced loss, so no fine search and no step
measurement); one loss at 42.4 C, ramp_lost 1, ramp_error 414,146 ps. N = 12 started at mid-code, 10 codes
from its lock code, took the forced loss and held lock (ramp_error 29.9 ps, ramp_lost 0).
**Cause:** unscaled in the preset start, the gear (16 LSB for 64 edges), the tracking alpha (3 LSB for 16
decisions) and then the run gear (16 LSB a decision) walk about 7.6 codes in the first 256-cycle loss window;
6 codes closed within it.
**Fix:** RAMP_FORCE_CODES 10, the start held 1.5 codes inside the rails (with run_len 96, the reset since, the
walk is about 5.6 codes). Run gear-model-ss3: the forced loss at both N, ramp_lost 0.
