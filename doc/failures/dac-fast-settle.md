# DAC: the one-shot bypass did not settle vctl

**Tried.** A class-A output (80 µA), a 4-fin transmission gate across R1 and a 1-fin gate across R2, C1 250 fF,
C2 25 fF, a 0.3 ns one-shot.

**Seen.** After a 1-code step with `fast`, vctl had moved 0.02 code of 1 when the one-shot ended; the
amplifier's output itself took more than 1 ns; x overshot by 0.1 code and crept back over nanoseconds.

**Cause.** Three things in series: (1) the amplifier's closed loop was overdamped near 0.5 GHz with 220 fF
hung on it; (2) the gates' resistance (about 3 kΩ) with C1; (3) x kicked by the cells' bias lines (vbp, vcp),
whose diodes recover slowly when cells switch.

**Fix.** 200 fF from vbp and vcp to vdd (x now settles in ~50 ps); class-AB output (the pull-up's gate follows
o1 through a capacitor), Miller capacitor 6 fF with 2 kΩ (loop 1.7 GHz, 60° with the bypass closed; 3.1 GHz,
90° open); gates of 48 and 4 fins; a one-shot of 0.66 ns at typical (0.45 at ff, 0.97 at ss). A 1-code step
now settles within 0.1 code in 0.74 ns at typical. A switched "boost" output stage gave little and kicked the output when it turned on; it was
dropped.

**Open.** A 14-code hop leaves about half a code after the one-shot (the amplifier overshoots after slewing and
the node between the resistors follows it while the gate turns off); at ss and ff the turn-off leaves
0.1–0.15 code on C2 that decays through the poles. 0.4 ns at every corner needs about twice the output
stage's current or smaller capacitors (more kT/C noise on vctl).
