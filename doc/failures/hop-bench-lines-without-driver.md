# The hop bench's decks drove the lines straight while its statics came through the driver

**Tried:** the hop bench on the tree of 90c6307 at ff, N = 16 (signoff sim, 2026-12-22).
**Seen:** hop 44.35 ps against 16 (8.24 ps in CI's run of 21d15ed); the held cycles before the hop sat
32.0 ps off the holding code's static Delta (hold_offset_up_ps), so every cycle of the row carried it.
Under both wire-load variants the same runs read 23 to 44 ps at tt and ff.
**Cause:** since 378bd0b the loop bench's open-loop runs, which the hop bench imports for its static Deltas,
drive the logic's lines through the driver's 200 ohm; the hop decks still put their sources straight on the
blocks' gates, so the ring ran at another frequency in the decks than in the runs that calibrate them.
**Fix:** the hop decks drive every line through the same resistance (d7ca8c6). ff: 8.31 ps, hold offset
0.31 ps; tt: 10.34 ps (signoff sim of d7ca8c6's hop bench on 90c6307's blocks, 2026-12-22).
