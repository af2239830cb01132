# Ten kicks a node at its edges, summed by the trapezoid, tripled the mux's terms

**Tried:** the ISF of five node kinds with 50 kicks in one transient (10 a kind, where the node or the node it
drives switches, 0.2 of them even), and the cycle's averages <h^2 S> by the trapezoid over the kicks' phases
(driver of `first_budget` at tt, N = 12, 2026-12-21).
**Seen:** against 150 kicks (30 a kind, even) the white S_w of each kind came out 0.6 to 3.2 times as large
(the mux's shared node 3.2, op 2.2); the mux's term 0.325 ps against 0.209.
**Cause:** the lobes of h start before the node's own edge (up to 0.06 of a cycle) and are 0.03 to 0.07 of a
cycle wide at op and the mux; kicks that followed |dv/dt| alone sat on one flank, and the trapezoid spread
the largest h^2 S over the gap to the next kick, 0.1 to 0.2 of a cycle.
**Fix:** the weight taken as its largest within 0.03 before and 0.06 after each phase, 0.3 of it even; the
averages of h and S each interpolated linearly between the bias points. The same 50 kicks then give the ring
0.383 ps and the mux 0.192 against 0.382 and 0.200 (Sasra jitter budget notes, The ISF with few kicks).
