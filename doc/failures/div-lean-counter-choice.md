# Divider, lean version: counters that did not fit the budget

**Tried.** For the 120-device divider, the usual lean counters, each costed before any simulation
(plain nine-device TSPC flops, logic folded into the flops' first stages where possible):
a synchronous binary down counter (load N at s = 1); a ripple counter with a load; a five-flop shift
register whose feedback is one gate of the state and the n bits; a five-bit LFSR that loads a constant
and detects an N-dependent state, or loads an N-dependent state and detects a constant.

**Seen.** The binary down counter needs about 110 devices for the count alone (an XOR and a load
multiplexer in every bit), with the input copy, fb gate, window and cnt (about 55) far over 120. A
ripple counter cannot be loaded: forcing a TSPC toggle's output while its clock is high fights the
flop, and setting a lower bit clocks the next one. An exhaustive search of one-gate feedback for the
shift register found no cycle of 12..18 at all; the LFSR's load or detect patterns are not single
literals of n4..n0 for any tap set, start or end state.

**Cause.** Binary next-state logic costs about as much as the flops; ripple and shift-register
structures are cheap but cannot be programmed over 12..18 with single literals.

**Fix.** A three-flop shift register A whose feedback gives 3, 4 or 5 ring periods, and two ripple
toggles B that count A's cycles in four slots, each slot's length set by one literal (n4, n4, n1, n0):
N = 12 + 4 n4 + 2 n1 + n0 over 12..18 (where n3 = n2 = not n4). The count costs 48 devices with its
slot multiplexer; the divider is 117.
