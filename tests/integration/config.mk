# halec_top on the stock OpenROAD flow, sky130hd, with halec as a hard macro from make views
export DESIGN_NAME = halec_top
export DESIGN_NICKNAME = halec_top
export PLATFORM = sky130hd

export VERILOG_FILES = $(HALEC_ROOT)/tests/integration/halec_top.v $(HALEC_ROOT)/build/verilog/halec.v
export SDC_FILE = $(HALEC_ROOT)/tests/integration/halec_top.sdc
export ADDITIONAL_LEFS = $(HALEC_ROOT)/build/lef/halec.lef
export ADDITIONAL_GDS = $(HALEC_ROOT)/build/gds/halec.gds

# floorplan: the macro near the top edge, its analog pins facing it and its digital pins facing the logic below
export DIE_AREA = 0 0 1300 520
export CORE_AREA = 10 10 1290 510
export MACRO_PLACEMENT_TCL = $(HALEC_ROOT)/tests/integration/macro_placement.tcl
export MACRO_PLACE_HALO = 10 10
export PLACE_DENSITY = 0.3
export PDN_TCL = $(HALEC_ROOT)/tests/integration/pdn.tcl

# The analog nets run from pin to pin: no port buffer, and their nets are dont_touch from the floorplan on.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(HALEC_ROOT)/tests/integration/analog_nets.tcl
