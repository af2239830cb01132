# Divider, lean version: operating point without keepers

**Tried.** Plain TSPC flops with no keepers (the note on the first divider's operating point says why
it had them), first with an off NMOS "leaker" on the cnt toggles, then on some of the counter outputs.

**Seen.** With the benches' .ic on s0..s4 the deck converged once t1 had a leaker. Without .ic it
failed ("Transient op failed, timestep too small") at tt and ff with ck low, and with ck high (the
loop's ring preset) at every corner, as the first divider does too. Which leakers made it converge
changed with the corner and was not monotonic. With 1 Gohm bleed resistors on every dynamic node the
operating point converged at every corner and clock level; but the one on xb, to vss, gave a window
open at the operating point: fb rose on ring edges 1, 2 and 3 of the counting run.

**Cause.** The flops' dynamic nodes have only leakage to either rail at DC; whether Newton finds a
solution depends on the leakage balance. xb's bleed set its level at DC, and low means open.

**Fix.** 1 Gohm (times rscale) bleed resistors on each flop's three stage nodes to vss, and on xb to
vdd (shut). 0.7 nA moves a node a few mV in its longest float (about 2 ns, B's flops); no MOS device.
