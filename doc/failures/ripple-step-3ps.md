# Ripple bench: a 3 ps step moved the ring's own supply path by 8.5 %

**Tried.** The ripple bench's ring decks (the centre and each of the supply's three paths at vdd +-20 mV,
3 cycles dropped and 16 counted) at a 3 ps largest step, the largest that the kit notes show running (5 ps
aborts), for 0.58 of the 1 ps decks' CPU (83.7 against 144.5 s for 8 decks at tt, N = 16).

**Seen.** The same decks at 1, 2 and 3 ps (benches/ripple_step.py on the bench's run at tt, 2026-12-21): the
period moves -0.02 to -0.03 % at 2 ps and -0.07 to -0.10 % at 3 ps, but not by the same amount in every deck,
so the slopes move: the own path -0.02022 / -0.02084 / -0.02193 ps/mV (1 / 2 / 3 ps; +3.1 and +8.5 %), vfix
-0.02802 / -0.02798 / -0.02831, vctl -0.04596 / -0.04603 / -0.04577, the total -0.09419 / -0.09486 / -0.09601.
At 3 ps single periods alternate by up to 0.15 ps where the period is not a whole number of steps (0.003 ps
where it is).

**Cause.** The step's error on the period depends on the edges' shape, which the ring's own supply changes:
a difference of two periods keeps it. At ff the paths nearly cancel (doc/failures, ripple-supply-sensitivity:
+0.054 against -0.058 ps/mV), so an error of a few % on one path is of the order of the total there.

**Fix.** 1 ps, as the ring fit, and cycles cut instead: 3 dropped and 8 counted (at 1 ps the slopes from 6 to 16
counted cycles agree within 0.5 %), the stop at N fref plus 10 %.
