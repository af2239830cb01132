# Ring bench: timestep too small on the mux's reference input

**Tried.** The ring bench's deck (ring, rmux with sel = 0, rp = 0, rn = vdd, the bias cell) with trap and
ngspice's default tolerances.

**Seen.** At tt, 0 C, band 1, code 2, the transient stopped at 0.64 ns: "Timestep too small ... trouble with
node vrn#branch", after the step had collapsed twice; the same case at 100 C and the other cases ran.

**Cause.** rn drives only the gates of the mux's disabled reference leg, whose inner nodes sit between off
devices and are nearly floating; the source's branch current is a gate current of a few pA, and at the
default absolute current tolerance (1 pA) Newton could not settle it.

**Fix.** abstol = 1e-10 (0.1 nA) in the ring bench's options; the ring's currents are about 100 uA. The
loop deck, which holds the same mux leg, may need the same option.
