export WAKE_SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export WAKE_SEQ_ROOT := $(abspath $(WAKE_SEQ_FLOW)/../..)

export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(WAKE_SEQ_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(WAKE_SEQ_FLOW)/constraint.sdc

# CORNERS
# The stock flow repairs one corner unless both are given. Slow is the specification's slow and cold
# corner at its lowest supply, fast the fast and hot corner at its highest, each at the nearest kit view.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# About twenty cells. The core is wide enough for two met4 and met5 straps of the stock grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# REPORT STEP
export POST_FINAL_REPORT_TCL = $(WAKE_SEQ_FLOW)/final_report_end.tcl
