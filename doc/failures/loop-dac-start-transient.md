# The DAC's vctl dipped after the loop's power-up start

**Tried:** the loop bench (N = 16, every corner) started from a power-up (`uic`) with the bias cell and the
DAC set by `.ic` to their own operating point (the DAC's poles at the preset's mean code), the reference
buffer's slow nodes preset, 16 cycles to settle and 40 held.
**Seen:** locked = 0 at typical and slow, 1 at fast. In every run vctl fell about 9 mV (typical) in the first
8 cycles and came back over about 100 ns, with the integrator nearly still (16.27 to 16.37 codes at typical):
the ring's Nth edge swung to 23 ps late (typical; 13 ps slow, 35 ps fast), and the tracking alpha then took
the whole held window to walk the integrator back, with one-sided decisions for 30 cycles. The bias cell and
the DAC alone, at a static code 16 with every node set to their operating point, show it too: in the first
1 ps step x falls from 153 to 52 mV, o1 rises from 319 to 480 mV, the output stage's gate pg from 346 to
516 mV and ibd from 359 to 450 mV; vctl then falls from 459.1 to 450.9 mV by 20 ns and is still 4 mV low at
90 ns. Setting the thermometer inputs' nodes by `.ic` too changed nothing, nor did naming the devices'
internal nodes (printed by the operating point as `n.xdac.<device>#di` and the like) in `.ic`. The same
deck started from its operating point (no `uic`) holds every one of those nodes to 0.01 mV for 20 ns.
**Cause:** under `uic` the first time step does not start from the operating point: the devices' own
internal nodes start elsewhere, the step kicks the DAC's small nodes, and the nodes with long time constants
(pg behind 1 MOhm and 40 fF, vbo behind 20 kOhm and 1 pF) carry the kick for about 100 ns. The bench's start
is at fault, not the DAC's steady state.
**Fix (to do):** start the loop deck from a true operating point (no `uic`: hold the ring's and the divider's
nodes with `.ic` during the operating point, so that every device's internal nodes are solved), with the
logic's reset outputs present at the operating point; failing that, hold the logic in reset until the slow
nodes have settled, at the cost of run time.
