# supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails and straps
# No rings and nothing above Metal4, so the block is no larger than its rows. The straps run
# to the die's top edge, where the assembly joins VDD and VSS from above.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {0.96} -pitch {19.2} -offset {4.8} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
