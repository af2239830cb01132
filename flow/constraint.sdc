# Sasra loop logic: timing constraints for OpenROAD on asap7 (times in ps, loads in fF, the kit's units).
# Read by every stage of the flow (flow/config.mk) and again by the flow's own report (flow/report.tcl).
# Clocks, from the Sasra architecture, section Logic:
#   clk  the 250 MHz reference from refbuf; every register but the counter's Gray register runs on it
#   cnt  the divider's ring / 4 into freq_count's Gray counter, constrained at the ring's top band at any
#        corner plus 5 % (8.2 GHz, the divider's div_fmax row) / 4 = 2.05 GHz (second review of the plan,
#        case 1), though the ring runs 3.0 to 4.5 GHz (cnt 0.75 to 1.125 GHz) when locked
set ref_period 4000.0
set cnt_period 487.8
create_clock -name clk -period $ref_period [get_ports clk]
create_clock -name cnt -period $cnt_period [get_ports cnt]
# refbuf's and the divider's edge jitter and the tree's variation not modelled by the corners
set_clock_uncertainty -setup 50 [get_clocks clk]
set_clock_uncertainty -hold 10 [get_clocks clk]
set_clock_uncertainty -setup 20 [get_clocks cnt]
set_clock_uncertainty -hold 10 [get_clocks cnt]
# The specification's 5 % derate, on every cell and net delay of clock and data paths at both Liberty corners
# (OpenSTA takes -early and -late in two commands); flow/report.tcl measures it on the routed design
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports: each input driven by the kit's smallest listed buffer, each output loaded by a gate and a short wire
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# The detector's decision `early` settles 30 to 150 ps after the rising reference edge, later near zero phase
# error (Sasra design review, DR-5); 500 ps bounds that late case. Its one capture flop (early_capture) runs on
# the falling edge of clk, so the rise-to-fall check below times it against half a period, 2 ns, with the
# margin on either side that DR-5 asks for; its hold is checked against the falling edge before.
set early_port [get_ports -quiet early]
if {[llength $early_port] > 0} {
  set_input_delay -clock clk -max 500 $early_port
  set_input_delay -clock clk -min 30 $early_port
}

# Every other input (settings and status clear from the register block, reset, the bench's preset lines) is
# launched by a register on the rising edge of clk: it arrives within 20 % of the period, and no sooner
# than a register's clock-to-output after the edge.
set sync_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_full_name $port] ne "early"} { lappend sync_inputs $port }
}
set_input_delay -clock clk -max 800 $sync_inputs
set_input_delay -clock clk -min 50 $sync_inputs

# Outputs: the lines to the DAC, the band loads, the divider (t, bt, fast, rl_en, ndiv, restart, hop) and the
# status to the register block change just after the rising edge and must have settled by the middle of
# the period (2 ns ahead of the next edge); min 0: no output may move before the edge that launches it.
# early_q, the captured decision (an observation), moves after the falling edge: it must have settled 1 ns
# ahead of the next rising edge, where a status register would read it.
set_output_delay -clock clk -max 2000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set early_q_port [get_ports -quiet early_q]
if {[llength $early_q_port] > 0} { set_output_delay -clock clk -max 1000 $early_q_port }

# The reset bypass (sasra_ctrl, output registers): while its rst is 1 the lines t, bt and the observed code
# pass the coming values combinationally (t = rst ? t_nxt : t_q), so that a deck preset at time 0 starts
# from the preset's operating point. With rst = 1 the filter is loaded (ld = 1: y_nxt = sat(preload)) and
# the modulator cleared (q_nxt = round(y_nxt)), and the band is band_pre or 8, so the bypass passes only
# its sources: rst, preset, preload and band_pre (under sasra_top: the rst port, CTRL.RUN's register
# u_regs.run_o, which holds sasra_ctrl in reset, and constants); with rst = 0 it is not selected. Every
# path to these ports from another register or input runs through the bypass's unselected leg or through
# logic that rst = 1 masks: false. The output registers' own paths (t_q, bt_q, and dsm2's q, which also
# holds t15 = code bit 4) stay timed. (Under sasra_top the register block reads code back on prdata; with
# its constant preset and preload the bypass's paths there are short and stay timed: no exception.)
set bypass_ports [get_ports {t[*] bt[*] code[*]}]
set bypass_sources {}
foreach name {rst preset preload* band_pre*} { set bypass_sources [concat $bypass_sources [get_ports -quiet $name]] }
set bypass_sources [concat $bypass_sources [get_cells -quiet {u_regs.run_o*}]]
set bypass_kept {}
foreach obj $bypass_sources { lappend bypass_kept [get_full_name $obj] }
set bypass_masked {}
foreach reg [all_registers] {
  set name [get_full_name $reg]
  if {![regexp {(^|\.)(t_q|bt_q|u_dsm\.q)\[} $name] && $name ni $bypass_kept} { lappend bypass_masked $reg }
}
foreach port $sync_inputs {
  if {[get_full_name $port] ni $bypass_kept} { lappend bypass_masked $port }
}
set_false_path -from $bypass_masked -to $bypass_ports
# The bypass's sources themselves: rst is held for at least two reference cycles, and preset, preload and
# band_pre are steady from before rst rises until after it falls (the bench's start; CTRL.RUN changes only
# by a bus write, two cycles at least). The lines may therefore take two cycles to show the preset after
# rst rises; when rst falls, t_q has just taken the value that the bypass shows, so the switch to t_q
# changes no line. Setup over two cycles, hold kept at the launching edge.
set_multicycle_path -setup 2 -from $bypass_sources -to $bypass_ports
set_multicycle_path -hold 1 -from $bypass_sources -to $bypass_ports

# Crossings between clk and cnt, constrained as multi-bit crossings with a bound (not false paths):
# cnt -> clk: freq_count's CW-bit Gray register into its two-flop synchroniser. Each bit's path, from the
#   Gray register's clock pin to the first synchroniser flop, is bounded by one cnt period with the clocks'
#   latencies left out (set_max_delay -ignore_clock_latency: OpenSTA has no set_bus_skew), so that the bits'
#   spread stays below one cnt period and a sample reads the old or the new count, never a mix; the flow's
#   report prints that spread with the clock tree's latencies (flow/report.tcl, gray_skew_ps). The hold
#   check is removed on this crossing only: the synchroniser resolves a sample taken while a bit moves.
set_max_delay -ignore_clock_latency $cnt_period -from [get_clocks cnt] -to [get_clocks clk]
set_false_path -hold -from [get_clocks cnt] -to [get_clocks clk]
# clk -> cnt: the registered reset (rst_c) into the Gray counter's asynchronous clear. Its release needs no
#   synchroniser (freq_count uses differences only and opens no window at reset), but its path is bounded by
#   one cnt period like the Gray bits, and its removal (hold) check is removed on this crossing only.
set_max_delay -ignore_clock_latency $cnt_period -from [get_clocks clk] -to [get_clocks cnt]
set_false_path -hold -from [get_clocks clk] -to [get_clocks cnt]
