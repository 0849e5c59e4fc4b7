# umbrx_seq on sky130hd

ifeq ($(UMBRX_ROOT),)
  $(error UMBRX_ROOT must point at the umbrx checkout)
endif

export DESIGN_NAME = umbrx_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(UMBRX_ROOT)/rtl/umbrx_seq.sv
export SDC_FILE = $(UMBRX_ROOT)/flow/constraint.sdc

# Time both kit extremes
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Size the floorplan
# The core edges sit on the site and row grid (0.46 by 2.72 um), and the 60 um
# die still fits met4 and met5 straps of both supplies.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# Repair timing after the tree
# The stock repair inside CTS would still see the port delays from before the
# tree. It is skipped, and the hook reads the SDC again and repairs instead.
# SDC_FILE is unset by that stage, so the hook gets the path under another name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(UMBRX_ROOT)/flow/post_cts.tcl
export UMBRX_SDC_FILE = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
