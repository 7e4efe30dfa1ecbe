# Wake-up sequencer on sky130hd

# the project's root, above this file's folder
ZAM_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
export ZAM_ROOT

export DESIGN_NAME = zam_wake_seq
export DESIGN_NICKNAME = zam_wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(ZAM_ROOT)/logic/zam_wake_seq.sv
export SDC_FILE = $(ZAM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# timing at the slow and fast ends of the macro's range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a small fixed die, wide enough for the 49 signal pins
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4
