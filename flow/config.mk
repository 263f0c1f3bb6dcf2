# halec_seq on the stock OpenROAD flow, sky130hd
export DESIGN_NAME = halec_seq
export DESIGN_NICKNAME = halec_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(HALEC_ROOT)/rtl/halec_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HALEC_ROOT)/flow/halec_seq.sdc

# the kit's Liberty nearest the macro's slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C) corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The core is set by hand to 60 um, which holds two of the platform's met4 and met5 power straps (27 um pitch)
# each way around the 420 um2 of cells.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# per-corner worst slacks, written beside the flow's own final report
export POST_FINAL_REPORT_TCL = $(HALEC_ROOT)/flow/corner_slack.tcl

# Timing-driven placement stopped with RSZ-2008 while rebuffering the 5 pF on ready, and a 30 us period leaves it
# nothing to gain.
export GPL_TIMING_DRIVEN = 0
