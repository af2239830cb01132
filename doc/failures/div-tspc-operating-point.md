# Divider: no operating point with bare TSPC flops

**Tried.** The first divider used the plain nine-transistor TSPC flop (Yuan-Svensson) for the five
state bits, the terminal flag and the two toggle flops of `cnt`, with an inverter on each output.

**Seen.** Every deck that held the divider stopped before the transient: dynamic gmin stepping, true
gmin stepping and source stepping all failed, then "Transient op failed, timestep too small", with
every node voltage `nan` in the log. The multiplexer alone, and a single TSPC flop alone, converged.

**Cause.** With the clock low, a TSPC flop's output node is driven by nothing: its pull-up waits for
the precharged node to fall and its pull-down is cut by the clock device. Eight such nodes, several of
them inside feedback loops (the toggle flops feed their own output back to their input, the counter's
next-state logic feeds the state back), leave the operating point to the devices' leakage; the
Newton steps on the Verilog-A model ran away to `nan`. `.option rshunt=1e9` made it converge, which
named the floating nodes (every flop output sat near 60 mV), but a block cannot set a deck's options.

**Fix.** A weak keeper on every flop output: the output inverter's output drives a one-fin inverter of
twice the minimum length back onto the flop's output node. Each flop output is now a latch with a
defined DC state (the operating point converges by source stepping), and the state also holds at any
clock rate. The keeper costs about 1 ps of clock-to-output delay; decks that want a known start state
set it with `.ic` on the flop outputs (`s0..s4`, `s0b..s4b`, `p`, `pb`).
