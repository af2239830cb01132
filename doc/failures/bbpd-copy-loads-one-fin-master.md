# The detector with its copies' wire loads tied to the fb path, its master latch at one fin

**Tried.** The detector's copies of the divider's fb path (the rail, the gate, ckg) on the copied nets' own wire
loads (cw_divider, cw_mdll on ckg) in place of cw_bbpd, the copy's disabled ring leg on ck (as the mux's ring leg
takes the ring's edge at the zero), the master's input pass gate at 2 fins and the rest of the master at 1 fin
(commit "Detector: its copies of the fb path carry ..."). bbpd bench, N = 12 and 18, signoff sim 2026-12-22:
nominal at tt, ss and ff, double at ss and ff.

**Seen.** Nominal met every bbpd row: bbpd_skew_out -0.10 / -0.07 ps (tt, N = 12 / 18), +0.04 / +0.16 (ss), -0.37
/ -0.37 (ff); the skew at the mux's inputs -0.82 / -0.76, -0.95 / -0.84, -0.95 / -0.96 ps; hysteresis at most
0.038 ps, window at most 0.040 ps. Under double: at ff bbpd_skew_out -1.41 / -1.36 ps (met, 6 % of the limit left;
inputs -2.73 / -2.68), bbpd_hysteresis 0.108 / 0.130 ps against 0.1 (missed); at ss the bench stopped at both N
(early 0.30 and 0.25 of vdd 150 ps after the reference edge at the bracket's late end after an early decision;
flips at -2.17 / -2.08 ps at the inputs).

**Cause.** With the copies tied to the fb path, double moves the detector's input zero by -1.8 ps at ff against
the mux's output zero's -0.7: what is left moves in the core and its latches, whose nets alone still carry cw_bbpd
(not probed: the bench writes no internal node). At ss the near tie reaches early past 150 ps: the master, one fin
a device, resolves what the arbiter leaves unresolved at cm's rise too slowly under the doubled loads.

**Fix.** The master latch at 2 fins throughout (input and feedback pass gates, forward and feedback inverters): at
ss under double the bench then settles (early 0.053 / 0.984 of vdd at +150 ps at the last bracket's ends, N = 12)
and meets every bbpd row, and the hysteresis at ff under double falls to 0.038 / 0.084 ps; the skew there moves to
-1.62 / -1.54 ps (doc/failures, bbpd-master-two-fins-ff-double-skew).
