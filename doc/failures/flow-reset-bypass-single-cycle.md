# The flow timed the reset bypass as a one-cycle path to the DAC lines

**Tried:** the first constraints of the logic's flow (sasra_ctrl as top): every input arriving 800 ps after the
rising reference edge, every output due 2 ns before the next edge, no exception but the clk/cnt crossings.
**Seen:** at floorplan and after global placement, setup slack -1,921 / -1,833 ps at the slow corner on 35
outputs t[*], bt[*], code[*] (OpenSTA, slow corner, placement parasitics). The paths started at early's
falling-edge capture flop, at the integrator's registers, at the step table, and at settings inputs such as
acq_cyc (827 of the paths), ran through the filter's and the modulator's adders and the thermometer decoder,
and ended on the lines through `t = rst ? t_nxt : t_q`. From the bench-start inputs (preset, preload,
band_pre) the same logic took 2.7 ns after the 800 ps input delay.
**Cause:** sasra_ctrl passes the coming line values combinationally while rst = 1 (so that a deck preset at
time 0 starts from the preset's operating point). STA sees every path into t_nxt, but with rst = 1 the filter
is loaded and the modulator cleared, so only rst, preset, preload and band_pre reach the lines through it; with
rst = 0 the bypass is not selected.
**Fix:** in the flow's constraints, paths to t, bt and code from every other register or input are false
(the output registers t_q, bt_q and dsm2's q stay timed), and the bypass's own sources (rst, the bench's
preset lines, under sasra_top CTRL.RUN's register) get two cycles for setup with hold at the launching edge:
they are held through a reset of at least two cycles. After the fix the worst setup slack at placement was
141.6 ps (the cnt counter) at the slow corner.
