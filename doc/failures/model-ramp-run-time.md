# The ramp's run time: a larger step alone, then slower edges

**Tried:** (1) the 1 ms ramp (253,000 reference cycles) at the model's 50 ps largest step; (2) slower edges on
the reference (10 ps) and the realignment pulse (10 ps), and a 2 ohm realignment switch, at a 400 ps step.
**Seen:** (1) 6.3 ms of one core a cycle on a 13,000-cycle ramp: about 27 minutes for the ramp, against
about 15 wanted. (2) 84,000 points for 1,000 preset-start cycles against 97,000, no faster (more rejected
points); a 50 ps reference edge made the detector sample after the realignment had begun, and the loop did
not lock.
**Cause:** most points sit after the breakpoints of each cycle (reference edges, realignment pulse, the
logic's bridges), where ngspice restarts from a small step and doubles it; the largest step only bounds the
smooth stretches between them.
**Fix:** the ramp runs at a 400 ps largest step (3.3 ms a cycle on the same 13,000 cycles, which lost lock
and searched; 4.4 to 4.6 ms a cycle on the whole locked ramp at typical, N = 12, 16, 18: 19 minutes of one
core, still over the 15 wanted), the edges as they were; the output is interpolated onto one point a reference cycle (ngspice
option interp), so the ramp's records stay one row a cycle. The preset start at 400 ps gave the same
realigned-cycle statistics as at 50 ps (peak 1.49 against 1.52 ps, rms 0.31 ps, 1,000 cycles); the preset and
cold runs keep 50 ps.
