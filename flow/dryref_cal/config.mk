ifeq ($(DRYREF_ROOT),)
  $(error DRYREF_ROOT must name the project root)
endif

export DESIGN_NAME = dryref_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DRYREF_ROOT)/rtl/dryref_cal.sv
export SDC_FILE      = $(DRYREF_ROOT)/flow/dryref_cal/constraint.sdc

# both corners repaired, hold included
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# With the default margin of 17.5 um the outer supply ring ended 1 um from the die edge, and
# detailed routing took 193 s (37 s here) to clear a spacing violation between it and the clk pin.
export CORE_MARGIN = 22

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tracks follow the tech LEF's pitches (0.48 um vertical, 0.42 um horizontal), which the
# platform's track script misses on Metal1 to Metal5.
export MAKE_TRACKS = $(DRYREF_ROOT)/flow/dryref_cal/make_tracks.tcl

# global routing holds back 30% of each layer, against the platform's 5%
export FASTROUTE_TCL = $(DRYREF_ROOT)/flow/dryref_cal/fastroute.tcl

# fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
