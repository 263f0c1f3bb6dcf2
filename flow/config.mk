# halec_seq on the stock OpenROAD flow, sky130hd
export DESIGN_NAME = halec_seq
export DESIGN_NICKNAME = halec_seq
export PLATFORM = sky130hd

# The flow places and routes the project's own gate netlist (make seq), which the SPICE benches simulate, so
# that the routed GDS matches build/spice/halec_seq.spice in LVS. Every instance and net is dont_touch, and the
# steps that would buffer, resize or add antenna diodes are off; run_flow.py checks the final netlist against it.
export VERILOG_FILES = $(HALEC_ROOT)/rtl/halec_seq.sv
export SYNTH_NETLIST_FILES = $(HALEC_ROOT)/build/seq/halec_seq.v
export SDC_FILE = $(HALEC_ROOT)/flow/halec_seq.sdc
export PRE_FLOORPLAN_TCL = $(HALEC_ROOT)/flow/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
# CTS found clk_gated_n behind the clock gate and tried to buffer it, which dont_touch refuses (ODB-0370). Named
# as its only root, clk_ref with its one gate is skipped, and the nine flip-flops keep their single net.
export CTS_ARGS = -clk_nets clk_ref
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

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

# pins on the sides that face their neighbours in the macro
export IO_CONSTRAINTS = $(HALEC_ROOT)/flow/halec_seq_pins.tcl

# per-corner worst slacks, written beside the flow's own final report
export POST_FINAL_REPORT_TCL = $(HALEC_ROOT)/flow/corner_slack.tcl

# Timing-driven placement stopped with RSZ-2008 while rebuffering the 5 pF on ready, and a 30 us period leaves it
# nothing to gain.
export GPL_TIMING_DRIVEN = 0
