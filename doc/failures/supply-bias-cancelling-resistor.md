# Supply paths: a resistor from the supply into the bias cell's RA node

**Tried.** RC from vdd to node a (across RA) so that the core's current falls with the supply (about 1/RC a
volt) and cancels the mirror's rise: RC 300 k to 1 MΩ, RA trimmed back to 10 uA at typical; with the PMOS
mirror at 31 k and at half the current density.

**Seen.** Side runs (.op of the bias and dac blocks at each corner's lock code, the supply ±20 mV, 2026-12-22,
the blocks of acff2ba), the totals estimated with the ring's period a volt of vctl and vfix from the ripple runs
of d933dcf: with RC 1 MΩ and the PMOS at half density, 2.44 / 8.02 / -0.96 % of frequency a 100 mV at tt / ss /
ff, against 3.11 / 8.59 / -0.18 % without RC; RC 500 k with RA trimmed left ss at 9.11 % and ff at -1.27 %, and
moved vctl at the lock code by 1.0 to 1.9 % from corner to corner.

**Cause.** The cancelling current follows rscale and the supply's level, and the ring's own path has the other
sign at ff: what RC takes from ss it adds at ff.

**Fix.** Not kept (doc/failures, supply-bias-half-density, for the PMOS at half density alone).
