# wrc_tot_counter on sky130hd

export DESIGN_NAME = wrc_tot_counter
export DESIGN_NICKNAME = wrc_tot_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(filter-out %_cosim.sv,$(wildcard $(DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE = $(DESIGN_DIR)/wrc_tot_counter.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
export ABC_AREA = 1

# The flow would take abc's period off the SDC's text, which names a variable
# there, and abc wants it in ps.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Repair
export HOLD_SLACK_MARGIN = 0.1
