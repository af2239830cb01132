# The detector's skew at the fast corner under doubled wire loads, master latch at 2 fins

**Tried.** The detector as in bbpd-copy-loads-one-fin-master with its master latch at 2 fins throughout (commit
"Detector: the master latch at 2 fins throughout ..."): bbpd bench, `-D wire=double`, N = 12 and 18, signoff sim
at ss and ff, 2026-12-22.

**Seen.** ss met every bbpd row (bbpd_skew_out +0.22 / +0.34 ps, hysteresis 0, window 0.041 / 0.039 ps, clear
decision settled 135.9 ps after the reference edge). ff: bbpd_skew_out -1.62 / -1.54 ps against 1.5 (missed; -1.41
/ -1.36 with the 1-fin master), inputs -2.92 / -2.88 ps; hysteresis 0.038 / 0.084 ps (met; 0.108 / 0.130 with the
1-fin master), window 0.038 / 0.045 ps.

**Cause.** Not found (the bench writes no internal node). With the copies on the fb path's own loads, double still
moves the zero at the mux's output by about -1.1 ps at ff against nominal (-0.47 / -0.47 ps), so the rest moves
inside the core and its latch clock, whose nets carry cw_bbpd. One lead: the arbiter's outputs carry unequal loads
that do not scale alike, a2's buffer drives the master's pass gate and m1 (whose wire load is cw_bbpd and whose
fins grew) while a1's twin drives a fixed 0.3 fF (Ce1); the larger master moved the skew by -0.2 ps.

**Fix.** None yet: to try, Ce1 in step with the master's input load (its fins and cw_bbpd on m1), or a device twin
of the master's input pass gate on e1 (one more pair of MOS past the budget), then nominal at every corner again.
