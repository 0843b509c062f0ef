# Power grid of a column-pitch block
# The platform's grid (sky130hd pdn.tcl) with met4 stripes that fit a 20 um die: its 27.14 um pitch at a
# 13.57 um offset leaves one stripe of one net in 20 um.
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
# one VDD (x 4.2-5.8) and one VSS (x 14.2-15.8) stripe in the column: every met4 track they take is one less
# for the column's vertical wiring, which all runs top to bottom in a 20 um die
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {20.0} -offset {4.2} -spacing {8.4}
# horizontal straps and pins as the platform: neighbouring columns join on them by abutment
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
