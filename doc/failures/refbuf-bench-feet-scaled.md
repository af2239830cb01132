# refbuf bench: the ring's feet scaled with vdd, and op lighter than in the loop

**Tried.** The refbuf bench's yardstick ring ran with vctl and vfix at 0.45 V times vdd / 0.7 V (to match
the first replica's resistive divider), and its op and on carried the mux's rail, the divider's rail copy
and the outbuf's first stage.

**Seen.** Operating points of the bias and dac blocks (code 16): vfix 0.448 / 0.449 / 0.442 V and vctl
0.459 / 0.442 / 0.464 V at tt / ss / ff, against the bench's 0.450 / 0.4275 / 0.4725 V. With the feet at
0.45 V the ring's op rises in 7.7 ps instead of 8.7 at ss, and in 5.7 instead of 5.0 at ff.

**Cause.** vfix is a diode's Vgs at a current set by a Vgs over a resistor, and vctl a current times a
resistor: neither follows vdd. The loop also puts on fp the mux's hand-back gate (2/2 fins) and on fn its
dummy and the divider's clock inverter and window gate (not a copy of the rail's leg), which the bench
left out.

**Fix.** The bench holds the ring's feet at 0.45 V at every corner and loads op and on as the loop does.
Better still, the bench's cells could include the bias and dac blocks and take vfix and the mid-code vctl
from their operating point (the sign-off configuration's cell list, not changed here).
