# column16 power grid: Metal1 followpins on the rows and TopMetal1 straps,
# connected by via stacks.  The platform's grid adds a TopMetal ring that
# wants a core of 100 um or more; this block is smaller.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {40.0} -offset {10.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
