export DESIGN_NAME = ammolite_ctrl
export DESIGN_NICKNAME = ammolite_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(AMMOLITE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AMMOLITE_ROOT)/flow/ammolite_ctrl.sdc

# the platform's full-adder map builds ripple chains of fa cells, too slow for the long count at the slow corner
export ADDER_MAP_FILE :=

# repair against the kit's slow and fast Liberty, not the platform's typical
# At 1.60 V the slow cells are slower cold than hot, so the cold slow view is repaired as a corner of its own.
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100
