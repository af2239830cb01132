# The ring slowed for tens of cycles after the start

**Tried:** the loop deck preset at a code, the logic in reset from time 0.
**Seen:** vctl fell from 473 to 428 mV over the first 10 ns, and the ring with it (period 248 to 263 ps),
so the alignment of pass 1 and the loop's start were off.
**Cause:** d_cosim's outputs are 0 until the first input event, here the first clock edge after 1 to 2 ns:
the DAC sat at code 0 (and the band lines at band 15) that long, and its two poles took tens of cycles to
recover.
**Fix:** the logic's reset passes the preset code, the band lines, rl_en and N to its outputs
combinationally (rtl/sasra_loop_cosim.sv), and the bench's reset source rises in the first picosecond, so
the logic wakes within its bridge delay (50 ps).
