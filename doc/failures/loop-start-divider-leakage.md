# The loop deck's operating point failed between about 40 and 80 C

**Tried:** the loop bench's deck started from its operating point with only the ring's two outputs held by
`.ic` (review DR-11), the divider's dynamic nodes given their levels by 1 Gohm bleeds.
**Seen:** the loop start test (its first open-loop deck, band 8, code 15, N = 16, 0 to 100 C in 10 C steps,
each corner's devices at 0.665 and 0.735 V; 2026-12-21, commit bdc3dbd): 17 of 66 points stopped with
"Transient op failed, timestep too small", at tt 50 to 70 C, ss 40 to 70 C and ff 50 to 80 C. ngspice named
the reference buffer's g1, but g1 held by `.ic` failed the same, and so did the deck without the reference
buffer. Without the divider the deck converged at 50, 60 and 65 C (tt). Its free operating point (tt, 0.70 V)
has every flop output at vdd and the stage-2 nodes near 0.08 V at 25 C; at 75 C three outputs sit between 0.12
and 0.53 V, and at 75 and 100 C four of the seven stage-2 nodes sit between 0.33 and 0.43 V.
**Cause:** with the ring's op held high the divider's clock ck is high, and the flops' stage nodes have no
driven path: each sits where the off devices' leakage meets its bleed. Leakage rises with temperature; where
it nears the bleeds' 0.7 nA the nodes go mid-rail, and the flops' loops (the toggles' outputs back to their
inputs, A's feedback) make source stepping lose its way.
**Fix:** the loop deck also holds the divider's seven flop outputs (s0 to s4, t1, cnt) at vdd through the
operating point, the levels of its free operating point at typical; they are released at time 0 with the
ring's. In a 14 ns open-loop run from the held start fb rises at ring edges 5, 21, 37 (and 53) at tt, 25 C, as
from the free operating point, and at ss, 100 C, where the free start gave 11, 27, 43. All 66 points converge,
and 38 more at 0.70 V (with tt at 45, 55, 65 and 75 C and ff at 75 C), and 72 at N = 12 and 18. The reference
buffer's dummy of the divider's window gate (drain, source and bulk on vss) drew singular-matrix warnings in
every operating point; its drain now sits on rnc, the output of the copy of the divider's clock inverter
beside it (the refbuf bench moves by 0.02 ps at most).
