export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_ROOT)/flow/constraint.sdc

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# slow (100 C, 1.60 V) covers 85 C and the low end of the 1.8 V supply, fast (-40 C, 1.95 V) its top
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
