# The detector bench lost its preset decision and probed the old divider

**Tried:** the `bbpd` bench, written for the first divider, on the lean divider that the loop uses.
**Seen:** the calibration run stopped (`.ic` on nets the lean divider does not have, such as s2b, p and pb).
With the divider preset fixed, every trial "after an early decision" read early falling 17.5 ps into the
run, so both bisections started from "late" and the hysteresis figure measured nothing.
**Cause:** the divider's state nets had changed with the lean divider. And at t = 0 the reference buffer's
`dp` is high, so the detector's latch clock is high and its slave is transparent: the `.ic` set only the
slave and `early`, and the slave took the master's operating point within picoseconds.
**Fix:** the divider's preset is the lean divider's own state nets (shared by the `div` and `bbpd` benches
in `benches/spicerun.py`, which stop if the divider lacks one); the bench presets the master latch and the
delay stage with the same decision, checks that `early` holds it until the reference edge, and checks that
the next fb comes N ring edges after the placed one.
