# The loop bench read the logic's lock bit 8 cycles after its last lock window

**Tried:** the loop bench's hold decks, 16 cycles to settle and 40 held, the logic's lock window set for the
bench to 16 cycles with both decisions at least 4 times (the product's share, 16 of 64), the lock bit read at
the held window's end (cycle 56 after release).
**Seen:** `loop` at ss, N = 16, 2 ps, 2026-12-21, the hold deck with the detector skewed -3 sigma
(-1.515 ps): every check of the bench passed (16 output cycles a period, |delta| at most 1.96 ps against
14.86, early 24 of 40, the integrator steady) but the logic's lock bit was low, so `locked` read 0. The +3
sigma deck and both decks at typical locked.
**Cause:** the logic's windows run back to back from the release and end at cycles 16, 32 and 48; the bit was
read at 56, so the last 8 held cycles were judged by no window, and with the skew the loop's limit cycle (tens
of cycles long) left fewer than 4 of one decision in each of the three windows.
**Fix:** 48 held cycles (DR-10 asks for at least 40), so that the held window ends at cycle 64, where the
fourth lock window ends and the bit is read. The lock window's length and share are unchanged.

**Third record (the same CI run of 2026-12-21, read again):** with 48 held cycles the -3 sigma deck at ss still
showed the bit low. The deck's recorded logic lines showed the fourth window passing: the logic's clock edge
that closes it comes 42 ps before the held window's last reference edge t_b (the clock leads rp at the mux by
26 to 44 ps at every corner), and the lock line changed 62 ps after that edge (the logic's output delay), 20 ps
after t_b, where the bench read it. At ss the decisions run in long one-sided stretches (the limit cycle with
the skew), so only the fourth window held both decisions 4 times; at tt and ff an earlier window had set the bit.
**Fix:** the bench reads the lock bit and the state as it reads every logic line, 1 ns after the logic's clock
edge (the last one at or before t_b); no window, share or tolerance changed.
