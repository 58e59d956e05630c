add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name CORE -power VPWR -ground VGND

# the follow-pins are as wide as two abutting cell rails
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.60 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch 13.44 -offset 6.72
add_pdn_stripe -grid grid -layer met5 -width 1.60 -pitch 13.32 -offset 6.66
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}

pdngen
