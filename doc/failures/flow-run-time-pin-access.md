# The flow's router spent its time in pin access and three full passes

**Tried:** the logic's flow as first built (45 % of the core in cells, placement density 0.60, no padding), now
with the specification's 5 % derate, in signoff sim with two threads (flow-1, 2026-12-21, a load of 11 to 17 on
8 cores).
**Seen:** 50.1 minutes of wall time, 66 of CPU; the detailed router 40 minutes of wall time (53 of CPU). Pin
access ran twice (global and detailed routing) at 3.1 and 5.1 minutes of wall time (5.3 and 6.4 of CPU) for
16,236 instances in 10,071 groups of abutting cells. The router's first pass left 2,598 violations (M1 spacing
and shorts, M2 end-of-line keep-out); passes 0, 1 and 2 took 14.5, 18.3 and 9.2 minutes of CPU, and it was clean
after the fifth.
**Cause:** pin access solves its patterns over each group of abutting cells (with the cells kept apart below,
its time fell with its groups' size). The router's first two passes reroute the whole block: their cost follows
its 15,500 cells (yosys finds 13 multiply-adds and 22 32-bit adders in the RTL) and the crowding of M2 and M3
beside the pins, where global routing left nearly all the wires (M4 and M5 held 11 to 15 %).
**Fix:** one site of padding beside each cell in placement, 40 % utilisation and density 0.55 (flow-2): 15,623
groups, pin access 15 s each time; passes 0 and 1 still 12.4 and 16.0 minutes of CPU; 26.3 minutes of wall time,
45 of CPU, at a load of 6 to 11. With M2 and M3 held to half their tracks in global routing (flow-3, commit
70fc906): 2,193 violations after the first pass, passes 0 and 1 at 12.3 and 13.8 minutes of CPU; 23.5 minutes of
wall time, 41 of CPU, at a load of about 7. With 40 % of M2 and M3 (flow-4, commit b206673): 2,046 violations,
passes 0 and 1 at 9.2 and 10.9 minutes of CPU, the router 22; 17.5 minutes of wall time, 31 of CPU, at a load of
5 to 7. With 30 % (flow-5) nothing more: the router 23, 17.8 minutes of wall time. Still open: the 15 minutes aimed for (signoff/pending, flow_run_time); fewer cells (the multipliers done
over several cycles) would cut the passes.
