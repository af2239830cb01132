# Divider, lean version: window latch pulled open by charge sharing

**Tried.** To save the terminal-flag gate, the window latch xb was pulled low by one five-high NMOS
stack (ring low, A in its last state, slot W), closed by fb through one slow inverter, with no other
device refreshing it between windows.

**Seen.** `div`-style window run at N = 18: fb rose at ring edges 3, 15 and 21 at tt (3, 14, 21 at ss):
a window opened a few periods early. With a weak half keeper added the edges were right, but the
window opened too late (win_early 47 ps at tt, 34 ps at ss against 56), because the stack waited for
A3's latched input, which rises only after ck falls. Closing on fb through one inverter was 10 to
15 ps early at every length tried (win_late 38 to 44 ps at ff), and with a weak closing PMOS the loop
fb -> xb -> w -> fb stalled half-way: an extra sel edge and 20 % more power.

**Cause.** Each ring-low period the stack's top device connects xb to discharged inner nodes; with
nothing restoring xb the dips add up. The stack's slow input and a closing that fed back on its own
trigger set the other two failures.

**Fix.** A one-fin, double-length PMOS keeper on xb (gate w); the stack's inputs are static except
ckn (s0b from a new inverter replaces A3's latched node, ckn replaces ckb); the window closes when
slot W ends (B's first flop, two flop delays after the Nth edge), which also holds xb high through
slots X and Z. N = 18, ff/tt/ss: win_early 76/74/68 ps, win_late 62/76/97 ps, 45/30/7 ps before the
next falling edge.
