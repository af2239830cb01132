# A fast-corner loop run stopped on two runs of one name

**Tried:** the loop bench's open-loop runs two at a time (threads), each deck preset by `start_state`.
**Seen:** at the fast corner the bench stopped with "ngspice run refbuf_op failed (exit code 1)"; typical and
slow ran through.
**Cause:** each open-loop run solved the reference buffer's operating point itself, under the one name
`refbuf_op`, so two runs wrote and read the same files at once.
**Fix:** the reference buffer's operating point is solved once before the open-loop runs start (and the bias
and DAC's operating points once a code), and the runs reuse them.
