# The captured decision's output had no time left

**Tried:** one output budget for every port: settled 2 ns before the next rising reference edge.
**Seen:** after the reset-bypass fix, setup slack -284 ps at the slow corner on the port early_q (the flow's
STA at global placement).
**Cause:** early_q is launched by the capture flop on the falling edge (Sasra design review, DR-5), 2 ns after
the rising edge; a 2 ns output budget on the next rising edge leaves it nothing.
**Fix:** early_q (an observation; a status register would read it at the next rising edge) must settle 1 ns
ahead of that edge; every other output keeps 2 ns.
