# refbuf: the replica's edge follows its input edge, not only its load

**Tried.** The built ring's last stage as the replica, with op's loads, its inputs sa and sb driven by
4/3-fin inverters of the phase splitter; then, for slower inputs, drivers of 1 and 2 fins and no other load.

**Seen.** Typical, tuning deck (the refbuf bench's reference deck): with the 4/3-fin drivers sa rose in
11 ps and rp fell in 5.4 ps against the ring's op's 12.5. With 1/1-fin drivers sa rose in 55 ps, rp in
9.6 ps (op: 6.3) and still fell in 5.8; with 2-fin drivers sa, while high, dipped below 0.8 vdd each time
rn fell (the replica's Miller charge on a lightly loaded node), so its edges were not single.

**Cause.** The ring's last stage is driven by the third stage's outputs, which carry the band loads and
rise and fall in about 28 and 40 ps at band 8 (typical). The stage's fall is held by its cross-coupled
pair until the other rail rises, which follows the other input's fall: rp's fall follows sa's fall time.
A small driver alone gives slow edges but no capacitance to swallow the replica's gate charge.

**Fix.** Drivers of 8/3 fins (the NMOS weaker, as the third stage's starved pull-down) and on sa and sb a
copy of a band load (a 100-fin switch held on and 2 fF): sa rises in 19 ps and falls in 37 ps, and rp's
edges match op's within 5 % at every corner (refbuf bench).
