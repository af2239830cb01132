# bbpd (lean core): the latch clock came before the master had taken a near tie

**Tried.** The 58-device detector: precharged catchers without keepers, a NOR arbiter, a 2-fin buffer into a
master latch with a weak unclocked feedback (1-fin forward inverter), the latch clock cm from the copy of the
divider's ckb inverter through a slow inverter loaded by 0.7 fF, about 33 ps after ckg (typical).

**Seen.** bbpd bench (ring block, typical, N = 12): skew 1.26 ps, window 0.04 ps, but hysteresis 0.079 ps,
against about 0 for the first detector. Waveforms of two trials at the same dt, one after each previous
decision: the arbiter resolved about 15 ps after the d catcher fell, the buffer followed, but m1 had only
reached 0.22 V (the master's feedback still on, its 1-fin forward inverter not yet flipped) when cm rose; the
slave then opened, its previous state kicked y1, m2 and the unresolved m1, and the two trials parted.

**Cause.** A weak-feedback master writes more slowly than one with a clocked feedback, and near a tie the
arbiter itself takes 10 to 15 ps: the master was still deciding when it closed, so the delay stage could not
keep the slave's kick away from it (the race of the first detector's note on the master, again).

**Fix.** cm about 55 ps after ckg (1.8 fF on the slow inverter's output; the reset pulse grows with it, which
does no harm) and a 2-fin forward inverter in the master: in the same trial m1 is at 0 V about 15 ps before
cm rises, and early settles about 97 ps after rp's edge.
