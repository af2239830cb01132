# Sasra's loop logic through OpenROAD-flow-scripts on asap7 (issue 8, part 3). Read by ORFS as DESIGN_CONFIG;
# flow/Makefile runs it with its work folders outside the repository. SASRA_ROOT is the project's root.
SASRA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SASRA_ROOT ?= $(abspath $(SASRA_FLOW)/..)
include $(SASRA_FLOW)/rtl.mk

export PLATFORM            = asap7
export DESIGN_NAME         = $(SASRA_TOP)
export DESIGN_NICKNAME     = sasra
export VERILOG_FILES       = $(addprefix $(SASRA_ROOT)/,$(SASRA_RTL))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(SASRA_FLOW)/constraint.sdc
# SDC_FILE is unset in the later stages' sessions: the path again under the project's own name
export SASRA_SDC           = $(SASRA_FLOW)/constraint.sdc

# Synthesis at the slow corner (the platform's default is the fast one); timing repaired at both
# corners: the kit's slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C) NLDM Liberty
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)
# hold repaired to 20 ps above zero at each corner (ps, the kit's unit), so that the routed
# parasitics' shift after repair leaves the final hold slack positive
export HOLD_SLACK_MARGIN   = 20
export SETUP_SLACK_MARGIN  = 0

# A small block in a floorplan that routes easily (45 % with no padding: 2,598 violations after the detailed
# router's first pass, mostly M1 spacing and M2 end-of-line, and 45 of its 66 CPU minutes): 40 % of the core in
# cells, one site of padding beside each cell in placement (pins and their vias kept apart) and a placement
# density a little above the padded cells' share
export CORE_UTILIZATION    = 40
export PLACE_DENSITY       = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2

# Per-corner slacks, the Gray bits' spread, area, cells and power, written after the final report
export POST_FINAL_REPORT_TCL = $(SASRA_FLOW)/report.tcl

# The reference domain has 4 ns for its adders and the cnt domain a 5-bit counter: ABC maps for area
export ABC_AREA            = 1

# Run time (issue 13: the flow within about 15 minutes on two threads)
# The per-stage timing reports: the rows come from flow/report.tcl alone
export SKIP_REPORT_METRICS = 1
# No IR drop analysis at the final report: no row reads it
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =
# Global routing's layers: M2 and M3 eased (flow/fastroute.tcl)
export FASTROUTE_TCL       = $(SASRA_FLOW)/fastroute.tcl
# The detailed router's iterations bounded by count (ORFS's default 64); violations left are logic_drc's
export DETAILED_ROUTE_END_ITERATION = 20
