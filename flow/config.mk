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

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FDC_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(FDC_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# PORT BUFFERS
# buffer_ports chose the delay cell clkdlybuf4s15_1, which switched with every sample input. The
# ports are driven by the macro's own cells close by, so they are left unbuffered.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# The hook after CTS takes the tree out again (see isetta_fdc_post_cts.tcl).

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
