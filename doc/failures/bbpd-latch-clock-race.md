# bbpd: latch clock faster than the arbiter

**Tried.** To make early settle sooner after the reference edge, the two first inverters of the latch
clock chain (qc to cm) were cut from 42 nm to 21 nm.

**Seen.** bbpd bench, typical, N = 18: early = vdd at both ends of the +-12 ps bracket, that is, with
the ring's Nth edge 12 ps late it still said "early". Waveforms: the ck catcher rose at 2.1184 ns, the
arbiter's a1 fell (ck first) at 2.1243 ns, but cm had already risen.

**Cause.** The master latched the arbiter's reset state (a1 high, which reads as early) before the
arbiter had decided: the latch clock must be later than the arbiter's decision, more so near the
metastable point.

**Fix.** The first two inverters back to 42 nm (about 20 ps from qc to cm at typical), and the bench
reads early 100 ps after rp's edge at both ends of the last bracket (bbpd_window_ps fails the run if
either end has not settled).
