# The budget's .noise runs aborted

**Tried:** .noise of the ring at its cycle's bias points and of vctl and vfix, naming a DC source of the
circuit (the ring's vctl source, the DAC's fast input) as the noise input.
**Seen:** "Noise input source vctl has no AC value", "doAnalyses: ac input not found", "noise simulation(s)
aborted".
**Cause:** ngspice's .noise needs an input source with an AC value even when only the output noise is read.
**Fix:** each noise deck has its own input source (`ac 1`) into a noiseless resistor, apart from the circuit.
