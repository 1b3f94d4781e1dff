# okeweave_ctrl on sky130hd, stock OpenROAD flow

export DESIGN_NAME = okeweave_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(OKEWEAVE_ROOT)/rtl/okeweave_ctrl.sv
export SDC_FILE = $(OKEWEAVE_ROOT)/flow/okeweave_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(OKEWEAVE_ROOT)/flow/pins.tcl

# No port buffers
# Every output has 0.4 ns at the fast corner, so the ports are driven by the
# cells of the logic itself.
export DONT_BUFFER_PORTS = 1

# Timing corners
# Both libraries lie outside the macro's 1.62 to 1.98 V and 0 to 85 C. At
# 1.60 V the cold slow library is the slower one (temperature inversion).
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Repair aims 0.3 ns inside the slow bound. The flow times its outputs
# against the slow corner's 1.5 ns only, and the fast corner's 0.4 ns needs
# the same paths at about a third of that.
export SETUP_SLACK_MARGIN = 0.3

# Repair after the tree with the SDC read again, from post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OKEWEAVE_ROOT)/flow/post_cts.tcl
export OKEWEAVE_SDC = $(SDC_FILE)

# Four threads, because sign-off starts the flow among its last benches, when
# most cores are free again
export NUM_CORES = 4
