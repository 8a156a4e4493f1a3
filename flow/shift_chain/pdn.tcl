# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# RAILS ON BOTH ROW HEIGHTS, METAL4 STRAPS, METAL5 STRAPS AS THE SUPPLY PINS
# followpins takes each rail from the rows themselves, so the kit rows and the flipped MesoSite rows share theirs.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.20} -pitch {20.16} -offset {4.80}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.20} -pitch {17.64} -offset {4.41} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
