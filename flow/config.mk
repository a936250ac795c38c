# Trim and fuse control on sky130hd

# Locate the project from this file, because the flow runs from its own folder
# and a planted fault runs the same configuration in a copied tree.
export DIOTRA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export DIOTRA_ROOT := $(abspath $(DIOTRA_FLOW)/..)

# Design
export DESIGN_NAME = diotra_ctl
export PLATFORM = sky130hd
export VERILOG_FILES = $(DIOTRA_ROOT)/rtl/trim_sar.sv $(DIOTRA_ROOT)/rtl/diotra_ctl.sv
export SDC_FILE = $(DIOTRA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow needs -noabc on sky130hd here. Its own ABC mapping step still runs and
# needs TMPDIR=/tmp, which flow/run.sh sets.
export SYNTH_ARGS = -noabc

# Timing corners
# The logic runs from VIN (1.62 to 1.98 V) from -40 to 85 C. The kit's nearest views
# are at 1.60 V and 1.95 V, and at -40 C both are worse for this netlist than at 100 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The core spans more than two pitches (27 um) of the stock grid's met4 and met5 straps.
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
export PLACE_DENSITY = 0.35

# Timing repair
# The port budgets count from the clock tree, so the stock repair after CTS is
# replaced by flow/post_cts.tcl, which reads the constraints again on the built tree.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DIOTRA_FLOW)/post_cts.tcl
export DIOTRA_SDC = $(SDC_FILE)

# One thread
export NUM_CORES = 1
