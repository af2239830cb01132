# Supply ripple: the ring's period follows the supply about fifteen times too much for the stretch row

**Tried.** The ripple bench (stretch row supply_ripple): 20 mV peak of 1 MHz ripple on the one supply of the
ring, the mux, the bias cell, the DAC and the logic's lines, at the model's lock band and code (N = 16). The
ring's period was measured at the supply and 10 and 20 mV either side; the loop's suppression came from the
model's loop gain, and was checked on the model itself (the whole logic, the ripple on the ring's frequency).

**Seen.** At typical the ring's period moves 0.094 ps a mV (3.8 % of frequency a 100 mV, 1.5 % for 0.68 to
0.72 V; the first loop's review measured 0.98 % on the whole deck). About half comes through vctl (the DAC's
output follows the supply at 0.21 V/V, 0.23 V/V at 1 MHz), 30 % through vfix (0.053 V/V), and 21 % from the
ring's and the mux's own devices. With no loop the realigned cycle deviates 29.2 ps peak. The loop's linear
transfer at 1 MHz, |1/(1+L)| = 0.61 at the bang-bang gain that the detector's noise sets (2.7 ps rms), does not
apply. The ripple puts 31 ps peak at the detector, which then acts as a relay. Its describing function gives
0.996, and the model's own run gives 0.96. pj_ps is 29.1 ps against 2. At ss (band 12) the ring's own devices
dominate: 0.244 ps a mV and pj_ps 74.5 ps. At ff (band 5) the ring's own path (+0.054 ps a mV) and the
vctl and vfix paths (-0.058) nearly cancel: pj_ps is 1.07 ps, which meets the row. That figure rests on paths
each about ten times larger than their sum.

**Cause.** The ripple's per-cycle error is about ten times the detector's rms input, so the bang-bang loop
saturates, and its integrator cannot follow 1 MHz. A linear loop inside the bandwidth row (0.5 to 5 MHz) would
not reject fifteen times at 1 MHz either. The supply reaches the period through three paths of similar size.

**Fix (not made; this session's brief did not allow a redesign of the ring or the bias).** The period
modulation at the ring must fall about 15 times (23 dB) at 1 MHz. Removing the vctl and vfix paths alone still
leaves about 6 ps from the ring's own devices, so the ring, the DAC and the bias cell need a regulated supply
with at least about 24 dB of rejection at 1 MHz. A supply-referred vctl and vfix would not be enough by
themselves.
