FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/flow
RESULTS := $(BUILD)/results/sky130hd/ln_trim_ctrl/base
ORFS := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(ROOT)/flow/config.mk \
	WORK_HOME=$(BUILD) LN_ROOT=$(ROOT) PDK_ROOT=$(PDK_ROOT) NUM_CORES=1 KLAYOUT_DRC_FILE=$(BUILD)/sky130hd.lydrc

.PHONY: figures routed

LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
SESSION = cd $(BUILD) && RESULTS=$(RESULTS) REPORTS=$(BUILD)/reports/sky130hd/ln_trim_ctrl/base LOGS=$(BUILD)/logs/sky130hd/ln_trim_ctrl/base \
	SDC=$(ROOT)/flow/ln_trim_ctrl.sdc $(1) openroad -no_init -no_splash -exit $(ROOT)/flow/$(2) > $(BUILD)/$(3).log 2>&1 \
	|| (tail -30 $(BUILD)/$(3).log; exit 1)

figures: routed
	cp $(RESULTS)/1_2_yosys.v $(RESULTS)/6_final.v $(BUILD)/
	$(call SESSION,CORNER=slow LIBRARY=$(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib,timing.tcl,slow)
	$(call SESSION,CORNER=fast LIBRARY=$(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib,timing.tcl,fast)
	$(call SESSION,,violations.tcl,violations)
	grep -h '^corner\|_slack_ns = ' $(BUILD)/slow.log $(BUILD)/fast.log
	grep -h '^routing\|^violations = ' $(BUILD)/violations.log
	test $$(cat $(BUILD)/slow.log $(BUILD)/fast.log | grep -c '_slack_ns = ') -eq 4

# The kit's DRC deck runs on one thread here, from a copy outside the project
routed:
	rm -rf $(BUILD)
	mkdir -p $(BUILD)
	sed 's/^threads([0-9]*)/threads(1)/' $(FLOW_HOME)/platforms/sky130hd/drc/sky130hd.lydrc > $(BUILD)/sky130hd.lydrc
	grep -q '^threads(1)' $(BUILD)/sky130hd.lydrc
	$(ORFS) finish > $(BUILD)/flow.log 2>&1 || (tail -40 $(BUILD)/flow.log; exit 1)
	$(ORFS) drc > $(BUILD)/drc.log 2>&1 || (tail -40 $(BUILD)/drc.log; exit 1)
