# bbpd: master latch racing the arbiter (skew and hysteresis)

**Tried.** Detector core with NOR set-reset catchers (14 ps from input to output), a 1-fin buffer from
the arbiter to the master, and the master clocked about 20 ps after the ck catcher.

**Seen.** bbpd bench, typical, N = 18: skew 2.74 ps, hysteresis 0.28 ps. Near the flip the catchers'
outputs were 1.6 ps apart and the arbiter had decided (a1 low 6 ps after qc), yet the master latched
a metastable level (m1 = m2 = 0.33 V) and the outcome followed the previous decision.

**Cause.** The arbiter's decision reached the master's storage node (through the 1-fin buffer and the
pass gate) only as the master closed. The flip was then set by that race, which always favours the
arbiter's reset state (a1 high, "early"), not by which edge came first, and the slave's kick on the
closing master made it depend on the previous decision.

**Fix.** The master's clock now follows qc by six inverters (about 40 ps at typical), the buffer is
2 fins, and the catchers are a precharged node pulled down by the input with a weak keeper (9 ps
instead of 14, which pays for most of the later clock). At the flip the master's node settles about
20 ps before the master closes.
