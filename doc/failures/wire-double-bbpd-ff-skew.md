# bbpd under doubled wire loads: skew and hysteresis missed at the fast corner

**Tried.** The wire-load study's variant double (every local net 0.30 fF, blocks/wire/double.sp): the bbpd
bench at each corner, N = 12 and 18 (`signoff sim signoff/sasra.toml bbpd -D wire=double`, 2026-12-21).

**Seen.** ff (0.735 V, 0 C): bbpd_skew -2.00 ps at N = 12 and at N = 18 (limit within 1.5 ps; -0.43 and -0.40 at
0.15 fF), bbpd_hysteresis 0.156 and 0.141 ps (limit 0.1; 0.042 and 0.040 at 0.15 fF); the flips after a late and
after an early decision -1.93 and -2.08 ps apart from the mux's zero (N = 12). At tt the skew moved by -0.38 ps
only (-0.50 / -0.44 ps) and the hysteresis stayed at the bench's resolution (0.04 ps). The bench's fb edge came
19.5 ps after its ring edge at ff (16.1 at 0.15 fF), 24.3 at tt (19.6), 32.2 at ss (25.7).

**Cause.** Not found in this session (the wire-load session ran the variants, not the redesign). The copies in the
detector follow the divider's fb path device for device, and double loads both alike; what the doubled loads
move at ff and not at tt is still to be found: the fb edge's shape at the detector's d against ckg's, and the
master latch's clock cm against ckg (the hysteresis is the master's or the slave's history, as in
bbpd-master-race-hysteresis).

**Fix.** None yet: a listed miss of the variant double (signoff/pending, wire_load_study).

**Since.** The detector's copies now carry the fb path's own wire loads and its master latch is at 2 fins
(2026-12-22): the skew at the mux's output, which the row now reads, is -1.62 / -1.54 ps at ff under double
(-0.47 / -0.47 nominal), still missed; the hysteresis 0.038 / 0.084 ps, met (doc/failures,
bbpd-master-two-fins-ff-double-skew).
