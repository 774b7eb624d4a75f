# allcells power grid: Metal1 followpins on the rows and TopMetal1 straps,
# connected by via stacks.  The platform's grid adds a TopMetal ring that
# wants a core of 100 um or more; this block is smaller.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
# rail width and pitch from the Skerro template (skerro/flow/block.py, SKERRO_RAIL)
lassign $::env(SKERRO_RAIL) rail_w rail_pitch
add_pdn_stripe -grid {grid} -layer {Metal1} -width $rail_w -pitch $rail_pitch -offset {0} -followpins
# width, pitch and offset from skerro/flow/block.py (STRAP_*), which also sizes the core for them
lassign $::env(SKERRO_STRAP) strap_w strap_pitch strap_offset
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $strap_w -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
