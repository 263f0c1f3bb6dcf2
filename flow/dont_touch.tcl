# the project's netlist, placed and routed as it stands
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
