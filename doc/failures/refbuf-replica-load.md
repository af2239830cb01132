# refbuf: replica loaded as an inner ring stage, not as the ring's op

**Tried.** The replica stage's outputs carried the next ring stage's input (16/16 fins beside the mux's
4/4 leg) and band 8's loads, and the refbuf bench compared rp with an inner stage output of the ring
(s2p): slew ratio 1.007 at typical, 0.997 to 1.004 over the corners.

**Seen.** bbpd bench, typical, N = 18: the detector flipped with the ring's Nth edge 1.28 ps late at
the mux's inputs (2.08 ps at ss). 1.31 ps of it was in the mux-leg copies alone: dp's edge (20.2 ps,
20-80 %) reached the leg's output later than the ring-like fp (14.8 ps).

**Cause.** The mux's fp is the ring's op, the last stage's output, which drives the mux, the divider
and the outbuf, not a next stage's 20/20-fin input: its edge is sharper than an inner stage's. The
replica copied the wrong node's load, and the mux legs (and their copies) turn edge rate into delay.

**Fix.** The replica's outputs carry the divider's input-leg copy and (rail a) the outbuf's first
stage instead of a next-stage input, as the ring's op and on do; the refbuf bench now compares rp with
the ring's op loaded as in the loop. rp 17.6 ps against the op's 16.4 ps at typical (ratio 1.07).
