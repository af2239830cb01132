# A band hop at slow: 23 ps in the hop cycle with the band line switched at the hop edge

**Tried:** the hop bench on the blocks as built (N = 16, 1 ps, 2026-12-21): sasra_ctrl's hop issues the DAC's
rounded preload, the band line and `fast` on one reference edge, the band line with no delay
(hop_band_delay is not built).
**Seen:** at slow, the hop up from band 12 (code 19) to band 13 (code 10) ran its hop cycle 23.0 ps early
against the landing code's own static error (row hop: at most 16); the hop down 12.6 ps. Typical 9.9 ps,
fast 8.2 ps (up, the cycle after the hop).
**Cause:** two terms. (1) The band line steps at the edge while vctl, through the DAC's one-shot, reaches the
midpoint of its 9-code step only 417 ps later at slow (221 ps at typical, 129 ps at fast; the DAC alone): the
ring runs a band fast for that time. With the bench's stand-in, the band line moved to the DAC's settling
midpoint, the hop cycle at slow is -0.3 ps (up) and the largest cycle 12.4 ps. (2) The one-shot leaves vctl
0.2 to 0.44 code beyond the landing code (the DAC alone, 4 ns after the lines), which decays through the
poles over tens of ns: 3 to 12 ps in the cycles after the hop at every corner, with or without the
band line's delay. A scratch run of the DAC alone at typical (code 16 to 9, with `fast`) shows where it comes
from: as the one-shot begins to end (0.9 ns) the amplifier's output, C1's node and vctl all sit about
0.1 to 0.15 code beyond the new code (the amplifier's overshoot after slewing); over the gates' turn-off the
output comes back within 0.01 code, but C1's node and vctl move another 0.14 and 0.19 code away and stay.
The gates' channel charge at turn-off is the likely cause; its cancelling capacitor (0.025 fF on vctl) was
set for one code with no step.
**Fix (proposed, not built):** the band line's delay (hop_band_delay: a replica of the one-shot's timing in the
ring's band drivers), which brings slow within the row on the stand-in; then the one-shot's turn-off charge
cancelled over the held range (dac_fast_settle), to take back the 6 to 12 ps that every hop leaves.
