# cal_seq through the stock ORFS flow on sky130hd; flow/run.py gives WORK_HOME and NUM_CORES
SEQUENCER_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SEQUENCER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(SEQUENCER_FLOW)../rtl/cal_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)constraint.sdc

# repair at both ends, not just the platform's typical view
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 0.2 ns so that the 5% early derate of the final timing can't undo it.
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40
