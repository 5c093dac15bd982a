# aucal_cal on sky130hd: ORFS design configuration (flow/flow.sh sets FLOW_ROOT).
export DESIGN_NAME = aucal_cal
export DESIGN_NICKNAME = aucal_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/aucal_cal.sv $(FLOW_ROOT)/rtl/aucal_cal_pick.sv
export SDC_FILE = $(FLOW_ROOT)/flow/aucal_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# timing repair at both corners (ss -40 C 1.60 V, ff -40 C 1.95 V)
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
