# The model deck's first reference-rate stepping kept 40 time points a cycle

**Tried:** the model deck with its 100 ps realignment pulse gone (realignment by differencing the ring's summed
error), a 1 ns largest step, and the old reference: a pulse source with 1 ps edges bridged to the logic's
clock, and the DAC's code, band, rl_en and restart lines through dac_bridges with 10 ps ramps.
**Seen:** 39.7 accepted time points a reference cycle in the preset start at typical (the old deck's 159):
after each edge the steps ran 0.1, 0.2, 0.4 ... ps and doubled for some 13 steps, at both the rising and the
falling edge.
**Cause:** ngspice starts the step after each breakpoint at a tenth of the gap to the next one; the pulse's
two corners 1 ps apart, and each dac_bridge's two (its change and its ramp's end, 10 ps apart), each restart
the step near 0.1 ps. XSPICE's digital events set no breakpoint and cost no time point.
**Fix:** one breakpoint a cycle (a sawtooth's corner at the edge); the logic's clock an XSPICE d_osc a
femtosecond after it; the lines to the blocks through d_to_real and real_to_v, which step just after their
event without a breakpoint (the edge's point sees the old level, the backward-Euler step after it the new);
noise one draw a cycle stepping at the edges. 9.3 points a cycle in the preset start, about 8 in the ramp.
