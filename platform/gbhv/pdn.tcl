# gbhv power grid

# supply nets
source $::env(PLATFORM_DIR)/supplies.tcl

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# met1 follow-pins on the rails, met4 and met5 straps above
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.60} -pitch {27.60} -offset {13.80}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.60} -pitch {24.42} -offset {12.21}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
