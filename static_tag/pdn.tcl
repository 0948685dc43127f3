# PDN of the static reference tag comparator: the platform's core ring (TopMetal1/TopMetal2) and
# Metal1 followpins, without its TopMetal stripes at a 75.6 um pitch: those are what make the
# platform's grid need a core of 100 x 100 um, twenty times the comparator's cell area. The ring
# carries VDD/VSS as the block's pins, as in the platform's grid.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} -core_offsets {4.5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
pdngen
