# DAC: the bypass gates' leakage merged the poles at ss

**Tried.** A 12-fin transmission gate across R2 (800 k·rscale), to let vctl follow the node between the
resistors within the one-shot.

**Seen.** .ac of vctl over the amplifier's output: 7.1/12.1 MHz at typical but a complex pair at 6.5 MHz at
ss (100 °C); with 4 fins 5.2/8.2 MHz, and without any gate 4.7/9.1 MHz.

**Cause.** The off gate's leakage at 100 °C (and its capacitance to the held gate lines) shunts R2 and adds to
C2, whose ratio to C1 (<= 1/8) is what keeps the two poles real and an octave apart.

**Fix.** Kept at 4 fins (84 nm gates leaked no less). At ss the poles stand at about 5.2 and 8.1 MHz instead of
4.5 and 9. Open: a gate of longer or stacked devices, or a smaller R2 with a larger C1.
