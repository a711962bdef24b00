# ==========================================================================
# seq_pdn.tcl - sequencer supply grid: rails, TopMetal1 pins
# ==========================================================================
# VDD is VIN in the macro. No ring: the block is too small for one.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
# cell rails
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
# straps, one pair every 20 um
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {20.0} -offset {5.0} \
    -spacing {5.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
