# Supply paths: a cascode on the DAC's reference mirror

**Tried.** NM1 (40 uA into the PMOS reference diode, its drain on vbp, which follows the supply) cascoded by a
16-fin NMOS; its gate from a unit-cell PMOS copy into an NMOS diode and 60 to 100 kΩ (vk 0.47 to 0.57 V); and
from the amplifier's bias line instead.

**Seen.** Side runs (.op of the bias and dac blocks at each corner's lock code, the DAC's supply ±20 mV,
2026-12-22, the blocks of acff2ba): with NM1 an ideal 40 uA, vctl's slope from the DAC's supply falls from 0.156
to 0.054 V/V at tt, so NM1 carries two thirds of it. The cascodes gave 0.113 to 0.167 (tt), 0.179 to 0.252 (ss),
0.094 to 0.135 (ff): vk itself followed the supply at 0.07 to 0.38 V/V, and at 60 kΩ NM1's drain sat at
0.11 to 0.14 V. Each lowered the DAC's current 7 to 16 %, a shift of the law that the lock code would follow.

**Cause.** No level in the DAC is free of the supply to bias a cascode gate from; the bias cell's vfix is not
among its ports.

**Fix (not made).** A cascode gate from the bias cell (a new port and a trim of the law at every corner) would
remove most of the DAC's own path: 0.028 to 0.036 ps a mV of period, smaller than the ring's own path at ss.
