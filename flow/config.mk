# scarp_cancel through the stock OpenROAD flow on sky130hd (make -f $FLOW_HOME/Makefile
# DESIGN_CONFIG=this file, run by scripts/flow.tcl in a work folder of its own).

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PDK_ROOT ?= /opt/pdk
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = scarp_cancel
export DESIGN_NICKNAME = scarp_cancel
export PLATFORM        = sky130hd

# The RTL is SystemVerilog; Yosys's built-in slang front end reads it.
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/scarp_cancel.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/scarp_cancel.sdc

# 76 cells after synthesis, 31 of them flip-flops; a sparse core leaves the router room around
# the 19 pins and the power straps.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# Repair at both ends of the macro's range: ss at 1.60 V and -40 C stands for ss_cold (1.62 V),
# the slowest view of the kit near it; ff at 1.95 V and 100 C for ff_hot (1.98 V, 105 C), the
# fastest. Hold is repaired to 0.1 ns beyond zero, so that the final extraction, which the
# flow has not seen while repairing, does not take the fast paths below zero.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
