export DESIGN_NAME = isetta_fdc
export PLATFORM = sky130hd

FDC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FDC_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(FDC_ROOT)/rtl/isetta_fdc.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FDC_ROOT)/flow/isetta_fdc.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads the SDC from here.
export FDC_SDC_FILE = $(FDC_ROOT)/flow/isetta_fdc.sdc

# The kit's full adders make the count difference a chain of 1.2 ns stages at the slow corner,
# which left under 0.2 ns of setup slack. Plain gates leave several nanoseconds.
export ADDER_MAP_FILE :=

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FDC_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FDC_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CLOCK TREE
# The flow's own tree of clkbuf_16 is kept. A tree of clkbuf_4 needed a hold buffer on each sample
# input and raised the supply bench's active current from 273.3 to 280.3 uA.

# TIMING REPAIR
# Repair after the tree is left to the hook, which first reads the SDC again with the clock
# propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FDC_ROOT)/flow/isetta_fdc_post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FILL
export FILL_CELLS = sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6 \
  sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1
