# DAC (lean): the bypass gate's charge compensation over-corrected with the lean one-shot

**Tried.** The cascoded version's bypass gates and their charge-cancelling capacitors (0.35 fF from `os` to
C1's node, 0.025 fF to vctl) with a lean one-shot: its NAND driven straight from the delay RC, without the two
buffer inverters.

**Seen.** A one-shot with no code change left C1's node 1.2 mV low (0.12 code), decaying through the poles.

**Cause.** The NAND's input now ramps with the RC, so the one-shot ends more slowly and the PMOS half's channel
charge leaves through the amplifier's output; the 0.35 fF capacitor then took out charge (0.25 fC as `os` fell)
that nothing put in.

**Fix.** No capacitor on C1's node; the 0.025 fF one on vctl stays. Residue with no code change: +0.05 mV on
C1's node and -0.08 mV at vctl (about 0.01 code) at typical. The one-shot was lengthened to about 0.95 ns at
typical (a 0.75 ns pulse ended while the amplifier still carried the step's overshoot: 0.08 code left at vctl).
