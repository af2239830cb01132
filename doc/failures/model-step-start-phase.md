# The model's step run released with a 21 ps phase error instead of 12

**Tried:** the model deck of the phase step (model/step.py) started with delta's node at the value that,
with the ring law's drift at the preset's DAC level over the 8 ns to the first reference edge after release,
makes delta -12 ps there (the transistor deck's release).
**Seen:** delta at that edge was -21.2 ps (typical, N = 16, band 8): the node fell 9.5 ps within the first
40 ps of the run, then drifted as the law said.
**Cause:** d_cosim's outputs read 0 until the logic's first event (the reset rising at 1 ps, then the
bridges' 10 ps): for those picoseconds the band lines say band 15, about 1.6 times the lock band's frequency,
and delta runs at -0.6 ps a ps.
**Fix:** nothing that delta drives acts before the first edge after release (realignment is off, the
decision is not taken), so delta there is its start plus a fixed amount: a first run of one cycle from 0
gives that amount, and the step run starts from -12 ps less it. Since: -12.29 to -11.99 ps in 252 runs at
tt, ss and ff (the two runs' step sequences through that steep start differ a little).
