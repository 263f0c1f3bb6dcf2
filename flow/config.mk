# halec_seq on the stock OpenROAD flow, sky130hd
export DESIGN_NAME = halec_seq
export DESIGN_NICKNAME = halec_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(HALEC_ROOT)/rtl/halec_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HALEC_ROOT)/flow/halec_seq.sdc

# timing corners, after the macro's slow and fast corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# A die of a few dozen cells is smaller than the platform's power-strap pitch, so the die is set by hand.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# per-corner worst slacks, written beside the flow's own final report
export POST_FINAL_REPORT_TCL = $(HALEC_ROOT)/flow/corner_slack.tcl

# Timing-driven placement stopped with RSZ-2008 while rebuffering the 5 pF on ready, and a 30 us period leaves it
# nothing to gain.
export GPL_TIMING_DRIVEN = 0
