# refbuf: replica of a ring that no longer exists, with band loads op does not carry

**Tried.** The first reference buffer's replica stage (two copies, rp/rn and dp) had the first ring's
devices: 20 fins at 42 nm, feet 30 + 20, cross-coupled pair 10, gates at a resistive divider of vdd. Each
output also carried band 8's loads (loads 1..7 on, 8..15 off, 394 switch fins and 12.3 fF in all).

**Seen.** refbuf bench, typical: rp rose in 17.6 ps and fell in 24.9 ps against the ring's op's 6.3 and
12.5 ps (slew ratio 2.8); 26.7/36.6 ps at ss against 8.1/15.7 (review DR-16).

**Cause.** The ring was rebuilt (28 fins at 21 nm, feet 20 + 8, cross-coupled pair 14) and the replica was
not. The built ring puts its band loads on the first and third stages' outputs only, so op and on carry
none: the replica's band-load copies loaded rp with what op does not drive. Its feet's level, a fixed
fraction of vdd, also moved with vdd, while the bias cell's vfix and the DAC's vctl stay near 0.45 V at
every corner.

**Fix.** One replica of the built ring's last stage, its outputs loaded as op and on are in the loop (the
mux's hand-back gate and its dummy, the divider's rail copy on op and its clock inverter and window gate on
on, the outbuf's first stage on op); dp is the replica's rail a, so the detector's rail copy stands for the
divider's. Its feet are gated by a copy of the bias cell's vfix diode. rp 6.6/12.9 ps against 6.6/12.8 at
typical (refbuf bench).
