# The DAC's fast line was unknown before the first clock edge

**Tried:** `fast` as a plain register output.
**Seen:** RTL bench (tb_ctrl, wrapper case): `fast` = x at time 0 with `rst` high, where the loop wrapper
gives 0; d_cosim (two-state) shows 0, so only the Icarus bench saw it.
**Cause:** a register with no value until the first rising edge.
**Fix:** `fast` is gated by `rst` (0 while in reset), like the other lines that reset passes combinationally.
