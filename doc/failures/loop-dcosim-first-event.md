# d_cosim read the logic's inputs wrong when the loop deck started from its operating point

**Tried:** the loop bench's first start from an operating point (review DR-11): no `uic`, the logic's lines
held at their reset values by B-sources until the hand-over (400 ps), then the bridges' outputs; the
logic's constant inputs (preload, band, N) from fixed sources, its reset rising at 1 ps. Fast bench, typical.
**Seen:** after the hand-over the DAC fell one code and every band line went low; the ring then ran in a
harmonic mode (166 ps against 250 ps) and the loop did not lock (counts 15 and 16 in a reference period).
The bridges' outputs during reset read t1..t14 high and t0 and b1..b7 low, which no thermometer code gives.
Recorded with `eprvcd`: the first event that reached d_cosim was the clock's rising edge (50 ps: the
reference sine is past its midpoint at time 0), before the reset's (50.6 ps).
**Cause:** two facts of ngspice 45's d_cosim met together. It sees no event on a line that holds its level
from the operating point on, and keeps its own 0 for it, so the constant high inputs never reached the
logic; and a clock edge that reaches it before any other event leaves some outputs wrong through the
following reset. Under `uic` (the earlier bench) every input starts at 0 V and rises after time 0, and the
clock's first edge came later, so neither showed.
**Fix:** every constant high input of the logic comes from a line that rises at 1 ps, and the logic's clock
input is the reference clock gated by a wake line that rises at 200 ps (`clkl = clk * wake`, a B-source, the
same edge after that). Fast bench at typical then: locked = 1, 3.6 ps, the DAC's lines exactly the reset code.
