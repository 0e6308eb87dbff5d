export DESIGN_NAME = vg_testctl
export PLATFORM = sky130hd

design_dir := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(design_dir)vg_testctl.sv
export SDC_FILE = $(design_dir)vg_testctl.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The kit has no 1.71 V or 1.89 V view, so the slow corner is taken at 1.60 V
# and 100 C and the fast one at 1.95 V and -40 C, both beyond the supply range.
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# RUN
export NUM_CORES = 2
export OR_SEED = 7
