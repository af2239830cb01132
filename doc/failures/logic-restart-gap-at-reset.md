# The ring's restart dropped for one cycle as reset fell

**Tried:** the sequencer with step 1 (reset) entered from the cycle after `rst` falls, `restart` driven only
in step 1's first two cycles.
**Seen:** RTL bench (tb_ctrl): `restart` read 1 during `rst`, then 0 for one cycle, then 1 for two; the
integrator took one decision step away from mid-code in that same cycle.
**Cause:** the cycle in which `rst` has just fallen is still the sequencer's held state, which drove neither
`restart` nor the mid-code load.
**Fix:** the held state (outside preset) counts as part of step 1: `restart` and the mid-code load hold
through it. The bench checks the pins edge by edge after `rst` falls (`111000`, DAC at mid-code).
