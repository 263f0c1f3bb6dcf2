# halec_top's grid: the platform's grid for the standard cells, and halec's vdd and vss on the metal4 pins along its
# left and right edges

# global connections, halec's supply pins among them
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
add_global_connection -net {VDD} -inst_pattern {u_halec} -pin_pattern {^vdd$}
add_global_connection -net {VSS} -inst_pattern {u_halec} -pin_pattern {^vss$}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# standard-cell grid, as the platform's
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}

# halec: its LEF blocks metal5 everywhere but over its supply pins, so the grid's metal5 stripes stop short of its
# blocks and their via4 cuts land on those pins alone
define_pdn_grid -name {halec_grid} -voltage_domains {CORE} -macro -instances {u_halec} \
  -halo {2.0 2.0 2.0 2.0} -grid_over_boundary
add_pdn_connect -grid {halec_grid} -layers {met4 met5}
