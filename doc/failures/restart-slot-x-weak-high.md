# Restart: the count held in slot X through a one-NMOS high on s4

**Tried.** The divider's first restart held A at 111 (A1's stage-1 node low) and B in slot X at
N = 16..18 or Y at 12..15: s1 held low by an NMOS, s4 tied to n4 by one NMOS gated by `restart`, so that the
first terminal edge after the release came N - 2 or N - 3 ring edges later. (Holding B in slot Y at every N
gives only N - 7 edges at N = 16..18 with the literals as they were, about 2 ns: the window would open while
the reference is still high.)

**Seen.** `restart` deck at the typical corner, N = 18, the ring one band slow (5.4 % below 4.5 GHz), the
divider's nodes written out: through the hold s4 sat at 0.53 to 0.61 V (vdd less a threshold) and s1 at
0.10 to 0.16 V instead of 0. Within 0.16 ns of `restart`'s fall s1 rose to 0.69 V: B was in slot Z, not X.
`sel` opened 1.31 ns after the release (about 6 ring edges, as from slot Z, instead of 16), with the
reference still high (it fell at 11.0 ns), and op made a 33 ps pulse: a runt, and the ring was not
restarted from the reference edge. The same deck at N = 18 also stalled the step control at the
reference's falling edge, at typical and slow.

**Cause.** s4 is the clock of B's second flop. Raising s4 while s1 is held low clocks that flop with its
input "not s1" = 1: it toggles to s1 = 1 inside (its second stage discharged) and its output stage drives
s1 high against the one-fin hold, which lets go at the release. A single NMOS can't give s4 a full high
either.

**Fix.** Every node the restart holds is held low while its own flop is not driving it: A at 111 (s3 low
stops B's first flop), s4 low (stops B's second flop), s1 low: B in slot Y at every N, no contention on B.
The slot literals of Y and Z are swapped (X and Z take n4, Y takes n1, W n0; the four slots still sum to
N), so that from slot Y the terminal edge comes E = 3 + Z + W = 9 + 2 n4 + n0 ring edges after the
release, 2.2 to 3.1 ns, inside the reference's low half at every N.
