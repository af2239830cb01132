# refbuf: phase splitter's pass gate wired as a short

**Tried.** First refbuf: the complementary pair sa/sb for the replica stage came from m through two
inverters (sa) and through an always-on pass gate and one inverter (sb).

**Seen.** At typical, whenever m was low, rp and rn both sat near 0.63 V and m itself stopped at 31 mV:
the replica stage saw no complementary input.

**Cause.** The pass gate's devices were written gate-first (`m mb vdd` instead of drain `mb`, gate `vdd`,
source `m`): the NMOS tied m to vdd through its channel and the pass gate never connected m to mb.

**Fix.** Drain, gate, source in order (`Ntgn mb vdd m vss`, `Ntgp mb vss m vdd`). rp and rn are now
complementary; rp and dp rise within 0.06 ps of each other at every corner (refbuf bench).
