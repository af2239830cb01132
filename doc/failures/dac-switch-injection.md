# DAC: the bypass gates' charge at turn-off shifted vctl

**Tried.** Plain transmission gates (48 and 8 fins) across R1 and R2, driven by 4-fin inverters.

**Seen.** With no code change, each one-shot left C1 0.17 code high and vctl 0.14 code high, decaying only
through the RC poles (tens of cycles).

**Cause.** At 0.3–0.6 V the PMOS half of each gate carries most of the channel charge; at turn-off it leaves
through both terminals, and C1 (200 fF) and C2 (20 fF) keep their share.

**Fix.** First, dummy devices (drain and source on the capacitor's node) cancelled it to ±0.03 code at typical,
but made the operating point singular at their internal nodes (one static code at ss converged to a stray
solution drawing amperes). They were replaced by small ideal capacitors from os to each capacitor's node
(0.35 fF and 0.03 fF) and a slow turn-off edge (168 nm NAND pull-ups and inverter pull-down), so that most of
the charge leaves through the amplifier's output: residue within ±0.07 code at typical, up to ±0.15 at ss and
ff (corner-dependent NMOS/PMOS charge split).
