# A large phase step on the detector's gn met its latch clock

**Tried:** the phase step of the loop bench as a load joined to the detector's gn (the output of its copy of
the divider's fb gate), sized linearly from a 0.5 fF calibration for 40 ps, after the -3 sigma deck's held
window with the gear's gains (typical, N = 16, 2 ps, 2026-12-21).
**Seen:** ckg moved +35.9 ps against rp (10 % short of linear), but the loop moved its lock point only about
+10 ps: delta settled near +5 to +10 ps in a long limit cycle and the integrator turned after 0.4 code, where
the model, with the detector's zero moved by the measured step, went to +36 ps and 1.2 codes (model_match
258 %, while the response-gain diagnostic agreed within 6.9 %).
**Cause:** the latch clock starts at hr, which comes from cr before the gate; the master latch holds about
38 ps after ckg. A 36 ps delay of ckg alone brought it within about 2 ps of the latch clock, so the arbiter
had not settled when the master held: the detector's decisions stopped following the step beyond about 10 ps.
**Fix:** the step's load on cr, which feeds both the gate (gn, ckg) and the latch clock (hr), so the whole
decision moves with it; its load found between two calibration points (the delay bends at that size), and the
latch clock's move printed beside the step (step_latch_ps). The +3 sigma skew (about 1 ps) stays on gn.
