# OpenROAD-flow-scripts configuration of the routed block, read with
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk from the
# project's root (make block)

export DESIGN_NAME = ncl_pipe
export DESIGN_NICKNAME = ncl_pipe
export PLATFORM = sky130hd

OTKEEP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
OTKEEP_CELLS ?= th22_1 th22r0_1 th22r1_1 th23_1 drlatr_1

export VERILOG_FILES = $(OTKEEP_ROOT)/block/ncl_pipe.v
export SDC_FILE = $(OTKEEP_ROOT)/block/ncl_pipe.sdc

# the committed tt Liberty, and the LEF and GDS just built
export ADDITIONAL_LIBS = $(OTKEEP_ROOT)/lib/otkeep_tt.lib
export ADDITIONAL_LEFS = $(foreach cell,$(OTKEEP_CELLS),$(OTKEEP_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(OTKEEP_CELLS),$(OTKEEP_ROOT)/build/gds/$(cell).gds)

# The platform's met4 and met5 straps need a core of at least 63 sites by
# 11 rows; 62 sites stop the power grid with PDN-0185.
export DIE_AREA = 0 0 40.48 40.80
export CORE_AREA = 5.52 5.44 34.96 35.36
export PLACE_DENSITY = 0.60

# The ports drive and are driven by the cells directly, so that the
# netlist that is timed and simulated is the one written here.
export DONT_BUFFER_PORTS = 1
