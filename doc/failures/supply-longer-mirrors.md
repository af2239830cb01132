# Supply paths: longer mirror devices in the bias cell and the DAC

**Tried.** Against the supply's paths into vfix and vctl (review DR-28): the bias cell's PMOS mirror (NPC, NPA,
NPB, NP3, NP4) at 168 nm in place of 84; then NN1 and NN3 too; the DAC's NMOS mirror (NDI, NM1, NM3) at 168 nm;
the DAC's PMOS sources (NPD, the unit cells, NUO) at 168 nm.

**Seen.** Side runs (.op of the bias and dac blocks at each corner's lock code, each block's supply moved
±20 mV, 2026-12-22, the blocks of acff2ba), vctl's slope from the bias cell's supply: tt 0.059 V/V; with the PMOS
mirror at 168 nm 0.092, with NN1 and NN3 too 0.366; at ss 0.159, 0.314 and 1.04. vctl's slope from the DAC's own
supply: tt 0.156 V/V; NMOS mirror at 168 nm 0.158, PMOS sources at 168 nm 0.167.

**Cause.** The slopes come from headroom and from NM1's drain following the supply, not from channel-length
modulation that a longer channel would cut: the longer PMOS need more Vsg, which takes NP4's headroom at ss.

**Fix.** The bias cell's PMOS at half the current density instead (fins doubled, same length); tried and held
back for its move of the lock code (doc/failures, supply-bias-half-density).
