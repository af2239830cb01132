# The reference edge walked for the whole loop run

**Tried:** the loop bench's start from a power-up (`uic`) with the bias and the DAC preset and every other
node at 0 V; the reference's phase for pass 2 was set from the reference edges that pass 1 saw.
**Seen:** the transistor loop's first held cycles had the ring's Nth edge 90 ps early against the reference,
where pass 1 had placed it 12 ps late. The reference buffer alone at typical, started the same way, moved its
`rp` edge from 962 to 356 ps into the reference period over 60 ns, with its input's mean climbing from 12 to
214 mV; started with that input at its trip point (344 mV) plus the sine's value at time 0, the edge sat
within 8 ps of its final place from the second cycle (98 to 90 ps over 60 ns).
**Cause:** the first inverter's input sits behind a 500 fF coupling capacitor and a 200 kOhm self-bias
resistor (about 100 ns); from 0 V its mean reaches the trip point only after hundreds of nanoseconds, and the
sine's 0.47 V/ns slope turns each 10 mV of that offset into 21 ps of edge time. Pass 1 and pass 2 start the
sine at different phases, so the walk was not the same in both.
**Fix:** the loop bench presets the reference buffer's input (an operating point of the buffer alone, plus
the sine's value at time 0) and its replica bias, as it presets the bias cell and the DAC.
