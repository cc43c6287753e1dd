# kd_top's power grid: the cells' M1 rails tied straight to the M5 stripes where they cross.
# The platform's stock grid also lays an M2 rail over every M1 rail, joined by V1 cuts along
# its whole length (about 650 thousand in this core); M2 is the first signal layer, so those
# rails take two of its tracks a row and give the router a cut every 54 nm to check against.
# A core of 70 um carries little current: M1 rails fed every 5.4 um from M5 are enough.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSSE$}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M6}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M5} -width {0.12} -spacing {0.072} -pitch {5.4} -offset {0.300}
add_pdn_stripe -grid {top} -layer {M6} -width {0.288} -spacing {0.096} -pitch {5.4} -offset {0.513}
add_pdn_connect -grid {top} -layers {M1 M5}
add_pdn_connect -grid {top} -layers {M5 M6}
