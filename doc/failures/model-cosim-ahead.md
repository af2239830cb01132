# d_cosim ran ahead of a step that ngspice took back (the model at the reference rate)

**Tried:** the model stepped at the reference rate, the logic's clock (an XSPICE d_osc) rising 10 ps before
each reference edge's time point so that its lines step just after that point; then, to keep every event that
d_cosim takes after an accepted point, the clock just after the edge (its fall a femtosecond pulse, or at a
second breakpoint half a cycle later, or from bridges on a triangle's corners).
**Seen:** at ff, N = 12, the noisy preset start stopped at its tenth cycle on d_cosim's "XSPICE time is behind
vtime" (XSPICE 42.80 ns, Cosim 43.991 ns: the clock edge 10 ps before the edge at 44.001 ns); tt and ss ran
clean, as did every other run. The variants with the clock after the edge moved the preset start's dynamics
(realigned-cycle peak 3.2 to 3.4 ps against 2.0; the pulse-shaped clock took the decision two cycles late) and
reported the same message four to six times in 3,000 cycles; the triangle's bridges did not see its corners.
**Cause:** ngspice takes the events due within the next step before it solves the step; d_cosim runs its
logic on them at once and cannot go back (no rollback), so a step into the edge that is rejected after the
clock edge in it was taken, and then accepted shorter, leaves d_cosim ahead.
**Fix:** the clock 10 ps before the edge (the dynamics as the old deck's) and the largest step 2 ns in place
of 4 (the ff deck's step into that edge had been 2.07 ns; at 2 ns it ran clean, 8.2 in place of 7.9 points a
cycle; the same deck's 0.9-times rerun at 3.6 ns had met the message again); the model bench reruns a deck
once with its largest step 0.9 times when d_cosim reports this, and fails on a second report. At 2 ns the ff
ramp then reported d_cosim at the accepted time itself (XSPICE = Cosim = 978.188001 us, about 50 times, its
records normal: ramp_err 25.5 ps, one hop, no loss): d_cosim called twice at one accepted time, not ahead, so
only a report with d_cosim past the accepted time counts. With the DAC's shaped one-shot (issue 13, item 2) the
tt cold start reported d_cosim 0.16 ns past the accepted time at the clock's fall before 8.43 us, in both of
its runs, and still locked at 8.682 us, as every run without a report: an input edge delivered again is no
new edge, and the logic's state holds. The bench now counts these reports (figure cosim_ahead_reports, a
note for each run) and does not rerun. A clock whose edges come only after accepted time points (from
bridges on the reference's corners) moved the dynamics in this ngspice: its pulse source gave no points at the
corners, and the femtosecond pulse (edges within one picosecond) likely reached the logic as one edge (not
established). Still open.
