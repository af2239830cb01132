# bbpd (lean core): cm 30 ps after ckg is too soon at typical and fast

**Tried.** The 60-device detector with cmb from a 2-fin inverter and 0.8 fF on the slow inverter (cm about
30 ps after ckg at typical, 49 ps at the slow corner), to let early settle in time at the slow corner.

**Seen.** Slow corner: settle 111 ps, hysteresis 0, at N = 12 and 18. Typical: hysteresis 0.079 ps (N = 12)
and 0.040 ps (N = 18), and the skew 0.5 ps lower than with cm 42 ps after ckg (2.41 against 2.97 ps at N = 12);
the skew against the mux's output zero went from 0.46 to -0.03 ps. Fast corner, N = 12: hysteresis
0.156 ps, over the 0.1 ps limit (the capacitor shrinks with cscale there, so cm comes sooner still).

**Cause.** Near a tie the NOR arbiter takes 10 to 15 ps to resolve at typical, the buffer and the master a few
more; with cm 30 ps after ckg the master sometimes closed on an unfinished decision, which leans to the
arbiter's reset state (late) and lets the slave's kick reach it: the same race as the first lean trial, smaller.
Both the flip point and the hysteresis then come from the race, not from the balance of the two paths.

**Fix.** Keep the sharp cmb driver and put the slow inverter's capacitor back to 1.2 fF (cm about
38 to 40 ps after ckg at typical, about 60 ps at the slow corner), Run so far: typical, N = 12: skew 2.89 ps,
hysteresis 0, window 0.04 ps, settle 81 ps; fast, N = 12: skew 1.63 ps, hysteresis 0.04 ps (one bisection
step), window 0.04 ps, settle 57 ps. slow, N = 18: skew 4.79 ps, hysteresis 0, window 0.04 ps,
settle 124 ps (every bracket end settled by 150 ps). Still to run: typical and fast at N = 18, slow at N = 12. A delay set by gate load rather than an ideal capacitor would
track the arbiter over the corners better (the capacitor spreads with cscale, the arbiter does not).
