# The hop bench's lines, timed from pass 1, missed the deck's own clock edge

**Tried:** the hop bench's first cut gave the logic's lines (DAC thermometer, band line, `fast`) as PWL
sources whose ramps started 60 ps after the hop edge, the edge's time predicted from pass 1 (phase 0): the
clock's offset to rp there, and the reference advanced by the alignment's shift. Typical, N = 16, 1 ps.
**Seen:** in the hop decks the logic's clock and rp rose 10.5 ps earlier than predicted (rp at 5.1356 ns
against 5.1455 ns; the clock's offset to rp held at -32.8 ps in both runs), and the reference's periods
drifted by about -0.3 ps a cycle; the bench's own check stopped it after the decks had run (18 minutes).
**Cause:** with the sine's phase changed, the reference buffer's start from its operating point does not
move its edges by exactly the shift; the alignment is good to some ps, not to the 1 ps that a line timed
"as the logic issues it" needs.
**Fix:** the lines come from the deck's own clock: an arming line a quarter of a cycle before the hop edge,
two XSPICE flops on the clock (the loop deck's 50 ps input bridge, 10 ps of logic, 20 ps output edges) and
B-sources on their outputs. The bench checks that the lines reach mid-swing 60 to 85 ps after the hop edge
(70 ps expected) and stops if not; a small deck in the tests holds the flops to 70 ps and fast to one cycle.
