# Supply paths: the bias cell's PMOS mirror at half the current density

**Tried.** NPC, NPA, NPB and NP3 at 8 fins, NP4 at 18 (1.25 uA a fin in place of 2.5), RA 31.3 k for 10 uA at
typical (commit d79cdef, reverted): at ss NP4 had 0.22 V across it and delivered less than its share.

**Seen.** Ripple bench, N = 16 (signoff sim of d79cdef against the same bench on acff2ba's blocks, 2026-12-22): the
supply in the ring's frequency 3.11 / 8.49 / -0.18 % a 100 mV at tt / ss / ff against 3.77 / 9.80 / 0.18; the bias
cell's path 0.97 / 1.90 / 0.54 % against 1.62 / 3.13 / 0.90; pj_ps 24.2 / 65.7 / 0.69 ps against 29.2 / 74.5 /
1.16. But vfix rose 3.8 mV at ss (1.1 at tt, 0.1 at ff): the lock code at ss fell from 20.59 to 19.31 (6 %), the
gain a code 2.4 %; the detector's rms input rose from 2.69 / 2.46 to 2.87 / 2.65 ps (tt / ss) and the first
budget's bandwidth fell from 1.66 / 1.47 to 1.50 / 1.30 MHz. Ring bench at ss: the least overlap 9.29 to 8.94 %
(100 C), the least fine span 15.71 to 15.32 %, the ring's power at 4 GHz 0.337 to 0.353 mW; dac bench at ss:
dac_rscale_dev_pct 2.38 to 6.69 %. The restart bench at ss, N = 12 found 3.0 GHz below its three calibration bands
(band 9 at code 2: 3.013 GHz; met once the calibration looks further), and at tt, N = 18 its main transient stalled
once, which voids the run (acff2ba's blocks ran clean).

**Cause.** The PMOS at half density cut the supply's share in vfix and in the DAC's current (vfix 0.130 to 0.084
V/V at ss, side .op runs), but NP4 also got back the current it had lost at ss, so vfix rose; the detector's noise
rose with the change (the budget's terms not split here).

**Fix (not made: a change that moves the lock code beyond a few % is reported, not committed).** With the loop's
gains refitted and the model bench's jitter rerun it would take 13 % off the ss figure; the ring's own path (5.6 %
a 100 mV at ss) stays, and only a regulated ring removes it (Sasra regulated ring).
