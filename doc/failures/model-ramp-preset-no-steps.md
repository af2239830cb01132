# The ramp from the preset start takes no hop

**Tried:** the thermal ramp started as the transistor loop bench starts: preset = 1, the integrator preloaded
near the upper hop threshold in the band whose lock code at 0 C is there.
**Seen:** (reading the logic before the run) the drift would walk the integrator into the rail with no hop:
`up_ok` and `dn_ok` stay 0.
**Cause:** the preset start goes straight to acquisition; the hop steps come only from the logic's step
measurement (band search's step 4), which the preset start skips, and drift takes no hop without a step.
A cold start can't start near the rail either: the band search picks the band nearest the target at
mid-code, so its fine code lands within about 4 codes of mid-code, and the drift's hysteresis keeps every
later state at 0 C there.
**Fix:** the ramp's start goes through the logic's own recovery: the preset start in that band at mid-code,
far enough from its lock code that the loss detection fires; the logic then runs its fine search in the
present band (K), the step measurement, and acquires at the code near the rail (Sasra architecture,
Operating sequence, step 7). A preset input for the step table in the logic would make this start direct.
