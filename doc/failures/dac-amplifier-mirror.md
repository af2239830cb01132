# DAC: amplifier's mirror load squeezed its input pair

**Tried.** The gain-3 amplifier with its NMOS mirror load at 4 fins (5 µA/fin) and the output device at 48 fins
(2.5 µA/fin).

**Seen.** vctl 0.257 V at code 0 and 11.0 mV a code instead of 0.30 V and 9.7 mV; the feedback node sat 15 mV
under x at code 0 and 5 mV under it at code 31.

**Cause.** The mirror diode stood at 0.37 V, leaving the PMOS input pair 0.1 V from source to drain: a first
stage gain near 2, and a systematic offset that moved with the output (the output device ran at another
current density than the mirror).

**Fix.** Mirror load at 8 fins (2.5 µA/fin, the output device's density): the diode drops to 0.32 V, the pair
gets 0.14–0.23 V, the offset falls under 1 mV; vctl 0.306–0.608 V, 9.75 mV a code at typical.
