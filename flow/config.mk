# OpenROAD-flow-scripts design configuration of rb_cal on sky130hd
FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rb_cal
export PLATFORM = sky130hd

# Both front ends define SYNTHESIS, under which rb_cal takes the kit's clock gate cell.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/rb_cal.sv)
export SDC_FILE = $(FLOW_SOURCE)/rb_cal.sdc

# Repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export OR_SEED = 7

# The SDC sets the period through a variable, which the flow's own reading of it misses.
export ABC_CLOCK_PERIOD_IN_PS = 30517578
export ABC_AREA = 1
