# div bench under doubled wire loads: cnt's first toggle from the bench's preset start at the slow corner

**Tried.** The wire-load study's variant double (every local net 0.30 fF): the div bench at each corner, N = 16
(`signoff sim signoff/sasra.toml div -D wire=double`, 2026-12-21).

**Seen.** ss (0.665 V, 100 C): the bench stopped ("the divider does not count at 2 GHz"): its counting runs at
4.5 and at 2.0 GHz found fb right but cnt wrong (7 rising edges in each, one more than the 0.15 fF run made at 4.5 GHz). At 4.5 GHz cnt sat at 0.31 to
0.33 V (vdd/2 is 0.3325 V) from the first ring edge to the second, crossed vdd/2 at 349 ps, fell, and rose
again at 433 ps with no ring edge between; from there it rose every 4 ring edges. With the sign-off's rule that
a failed run voids the row, every div row at ss is not measured under double; tt and ff counted and met every row.

**Cause.** The bench's preset start: the divider's count state is set by .ic (state 3), but the two toggles that
make cnt (t1 on the ring clock, cnt on t1) start from the operating point, where cnt rests at 0.12 V; the first
ring edge leaves the cnt toggle between its levels with the doubled loads at ss. The same deck with
`.ic v(x1.t1)=0 v(x1.cnt)=0` added (a scratch rerun of the bench's 4.5 GHz deck, not committed) gave cnt's rising
edges every 4 ring edges from the first (615 ps on).

**Fix.** The div bench presets cnt's two toggles at 0 with the counter's state (signoff sim of a4be9a9,
2026-12-22): under double at ss every div row met (div_fmax 9.56 GHz, window 79.2 / 191.8 ps, no runt, extra or
missed count), and at tt with nominal loads the rows stand as before (window 88.0 / 168.2 ps).
