# The whole loop has no operating point

**Tried:** the transistor loop deck from an operating point, the ring kicked by `.ic` on its outputs.
**Seen:** "Transient op failed, timestep too small" after gmin and source stepping, with each divider tried.
**Cause:** the divider's TSPC flops are dynamic: with the clock at rest their inner nodes have no DC state;
with the ring and the mux in a loop with the divider's window the operating point has no unique solution.
Setting every node of the DAC by `.ic` instead also stalled the transient a few nanoseconds in (its
amplifier, forced and then released).
**Fix:** every deck of the loop bench starts from a power-up (`uic`): the ring is kicked by `.ic`, the bias
cell and the DAC start from their own operating point at the preset code (a small deck of those two blocks),
and the rest settles within a nanosecond.
