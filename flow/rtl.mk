# The logic's synthesis sources and top, in one place for the flow (the RTL bench keeps its own lists).
# The product's top sasra_top (the register block regs and the loop logic sasra_ctrl); every file of rtl/
# except the d_cosim wrappers (sasra_ctrl_cosim, sasra_loop_cosim), which exist for ngspice.
SASRA_TOP := sasra_top
SASRA_RTL := rtl/early_capture.sv rtl/therm.sv rtl/pi_filter.sv rtl/dsm2.sv rtl/freq_count.sv rtl/udiv.sv \
             rtl/gain_norm.sv rtl/run_gear.sv rtl/gain_run.sv rtl/band_search.sv rtl/lock_detect.sv rtl/drift.sv rtl/seq.sv rtl/sasra_ctrl.sv \
             rtl/regs.sv rtl/sasra_top.sv
