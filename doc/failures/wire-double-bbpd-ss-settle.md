# bbpd under doubled wire loads: early had not settled 150 ps after the reference edge at the slow corner

**Tried.** The wire-load study's variant double (every local net 0.30 fF): the bbpd bench at ss (0.665 V,
100 C), N = 12 and 18 (`signoff sim signoff/sasra.toml bbpd -D wire=double`, 2026-12-21).

**Seen.** Both runs stopped ("early has not settled 150 ps after the reference edge at the ends of the last
bracket"): N = 12, early at +150 ps was 0.960 / 0.246 of vdd after a late decision and 0.957 / 0.182 after an
early one at the bracket's ends (0.04 ps apart, flips at -0.168 and -0.127 ps); N = 18, 1.000 / 0.425 and
0.825 / 0.000. At 0.15 fF the same corner settled by +150 ps (0.999 / 0.000) but not by +100 ps (0.017). So the
rows bbpd_skew, bbpd_hysteresis and bbpd_window are not measured at ss under double.

**Cause.** The detector's decision time at the slow corner: the arbiter, the master (clocked by cm about 38 ps
after ckg) and the slave already used most of the bench's 150 ps there (bbpd-lean-slow-settle); the doubled
loads on the core's and latches' nets push a decision 0.02 ps from the tie past it. The logic takes early on
the reference clock's falling edge, 2 ns later (DR-5), so the loop itself has the time; the interface asks for
about 100 ps.

**Fix.** None yet: a listed miss of the variant double (signoff/pending, wire_load_study); to look at: the
latch chain's drive against its loads at ss (the master's buffer, the delay stage, the slave's output).

**Since.** With the master latch at 2 fins throughout (2026-12-22) the bench settles at ss under double and meets
every bbpd row there: early 0.053 / 0.984 of vdd at +150 ps at the last bracket's ends (N = 12), skew at the
mux's output +0.22 / +0.34 ps (doc/failures, bbpd-copy-loads-one-fin-master).
