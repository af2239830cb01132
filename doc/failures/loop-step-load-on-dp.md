# The loop bench's phase step, first put on dp, stepped the reference itself

**Tried:** the step deck of the loop bench (Sasra specification, Phase step; review DR-9) joined a small
capacitor to the detector's reference input dp at the sine's peak, calibrated in pass 1 (2 fF) by the delay it
added to dp's rising edge against the reference sine's crossing.
**Seen:** `loop` at tt, ss and ff, N = 16, 2 ps, 2026-12-21 (runs stopped before their step decks ended):
2 fF moved dp's edge 0.41 ps at typical and 1.87 ps at ss, and rp's edge moved with it by the same amount;
the calibration asked for a 24 fF load at typical.
**Cause:** in the reference buffer, dp is the replica's rail rp itself through 1 ohm (one edge with one load),
so a load on dp delays the mux's reference edge as much as the detector's: that is a step of the reference,
which full realignment passes to the output, not a step at the detector. What was read at typical was mostly
the buffer's self-bias drift between two cycles, not the load.
**Fix:** the load joins inside the detector, on gn, the output of the first stage of its copy of the divider's
fb gate (it drives only that gate's inverter to ckg); the step is read at ckg against rp, so rp's drift drops
out. A 2 fF trial on gn at typical (scratch copy of pass 1) moved ckg 18.05 ps against rp, so pass 1 now
calibrates with 0.5 fF and the step deck prints the step it made (step_meas_ps), which the model takes.
