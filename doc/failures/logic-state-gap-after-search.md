# The state read "band search" between the step measurement and acquisition

**Tried:** the sequencer's state output taken from the search's phase while the search runs.
**Seen:** RTL bench (tb_ctrl): states 0 1 2 3 4 **2** 7 5 6 from reset to track.
**Cause:** the search reports idle in the cycle where its `done` (a register) is still on its way to the
sequencer, and an idle phase was mapped to the state the search had started in.
**Fix:** the sequencer keeps the search's last state and shows it while the phase reads idle.
