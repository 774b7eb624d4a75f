# The Skerro cells whose function is a plain buffer (X = A: the precharge clock
# buffers and the pulse stretcher) are held with dont_touch, or remove_buffers
# would take them out.  skerro/flow/block.py lists them in SKERRO_HOLD_CELLS.
# The other Skerro cells stay free: no cell of any library has their function,
# and every Skerro cell is dont_use, so the resizer cannot swap them; but it
# must be able to buffer in front of their inputs (a hit line drives 16 domino
# inputs; RSZ-3006 on a dont_touch load) and CTS must reconnect the counter
# bit's SCK to its clock tree (ODB-0370 on a dont_touch sink).
# A dont_touch instance is skipped by global_connect (ODB-0383), so the
# supplies are connected first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set held {}
foreach cell $::env(SKERRO_HOLD_CELLS) {
    foreach inst [get_cells -quiet -hierarchical -filter "ref_name == $cell"] {
        lappend held $inst
    }
}
puts "Skerro instances held with dont_touch: [llength $held]"
if {[llength $held]} { set_dont_touch $held }
