# A 2 ps step in the ISF runs put noise on single kicks

**Tried:** the two ISF transients (twin and kicked) at a 2 ps largest step instead of 1 ps, for 0.58 of their
CPU (driver of `first_budget` at tt, N = 12, 2026-12-21).
**Seen:** the ring's and the mux's terms moved 3 and 2 %, but single shifts were off by up to 0.05 ps (h of
-1.03 ps/fC at op where the 1 ps run reads -0.01), and small h scattered by 0.1 to 0.3 ps/fC.
**Cause:** after a kick the two runs' step sequences part; at 2 ps the integration error between them is as
large as a kick's shift where h is small.
**Fix:** none needed: the runs keep 1 ps (noise.STEP; kit notes: ASAP7 at 1 ps or less), and the cost cut
comes from fewer periods a kick (shifts read half a period after each kick).
