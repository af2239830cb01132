# Ripple bench: a check with vctl and vfix as plain sines read half the supply's bend

**Tried.** The ripple bench's linearity from its check transient (the supply of the ring and the mux 20 mV
peak at 100 MHz), with vctl and vfix as sines in phase of half their .op swing over vdd +-20 mV; the bend as
the second harmonic against the fundamental.

**Seen.** At tt the check gave a one-sided slope from vdd to vdd + 10 mV 4.76 % off the central one, where
the old bench's static decks (the total at -20, -10, 0, +10 and +20 mV) give 8.3 % (their second differences,
7.4 % of quadratic bend).

**Cause.** The control lines bend too: vctl 462.824 / 467.283 / 471.416 mV and vfix 446.691 / 447.868 /
448.805 mV at vdd -20 / 0 / +20 mV (.op at tt). Through the ring's slopes to vctl and vfix that curvature adds
about 0.00025 ps/mV^2 to the period's 0.00045, which a plain sine on each line leaves out.

**Fix.** vctl and vfix follow the supply along the parabolas through their three .op levels (B-sources of
v(vdd)): the check then gives 7.47 % at tt, and its fundamental 0.995 of the paths' sum.
