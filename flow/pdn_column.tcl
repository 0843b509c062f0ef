# Power grid of a column-pitch block
# the platform's grid (sky130hd pdn.tcl) but for the met4 stripes
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
# rails on the cell rows, as the platform
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
# the platform's 27.14 um pitch at 13.57 um doesn't fit 20 um (PDN-0185); one VSS (x 4.3-5.9) and one VDD
# (x 14.3-15.9) stripe: every met4 track they take is one less for the column's wiring, all of it vertical
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {20.0} -offset {4.2} -spacing {8.4}
# horizontal straps and pins as the platform, drawn out to the die's sides: neighbouring columns join on them
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
