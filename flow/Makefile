# Sasra's logic flow: OpenROAD-flow-scripts from $FLOW_HOME on asap7, with flow/config.mk as its design.
#   make -C flow WORK=DIR [THREADS=2] [STAGE=finish]
# ORFS writes its logs, objects, reports and results under WORK (default: build/flow of the project,
# which is ignored by git); nothing is written into the repository's sources or into $FLOW_HOME.
# STAGE is any ORFS target (synth, floorplan, place, cts, route, finish); clean_all empties WORK's run;
# report: the final report without the GDS (what the flow bench reads).
SHELL   := /bin/bash
FLOW    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT    := $(abspath $(FLOW)/..)
WORK    ?= $(ROOT)/build/flow
THREADS ?= 2
STAGE   ?= finish
# ORFS's log of the final report for PLATFORM asap7, DESIGN_NICKNAME sasra and the default FLOW_VARIANT
TARGET  := $(if $(filter report,$(STAGE)),$(abspath $(WORK))/logs/asap7/sasra/base/6_report.log,$(STAGE))

.PHONY: flow
flow:
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" || { echo "flow: FLOW_HOME does not hold ORFS" >&2; exit 2; }
	@mkdir -p "$(WORK)"
	$(MAKE) --no-print-directory -C "$(FLOW_HOME)" DESIGN_CONFIG="$(FLOW)/config.mk" SASRA_ROOT="$(ROOT)" \
	  WORK_HOME="$(abspath $(WORK))" NUM_CORES=$(THREADS) $(TARGET)
