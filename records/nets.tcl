# ==========================================================================
# nets.tcl - routed gcd: extraction, netlist, net capacitances
# ==========================================================================
# env: ODB SDC LIB RCX OUT (see records/flow.sh)
foreach v {ODB SDC LIB RCX OUT} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    puts "nets.tcl: error: $v is not set"
    exit 1
  }
}
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set block [ord::get_db_block]

# OpenRCX, the flow's own rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX)
write_spef $::env(OUT)/gcd.spef
read_spef $::env(OUT)/gcd.spef

# netlist without fill, decap and tap cells
set physical {}
foreach lib [[ord::get_db] getLibs] {
  foreach master [$lib getMasters] {
    set signal 0
    foreach mterm [$master getMTerms] {
      if { [$mterm getSigType] ni {POWER GROUND} } { set signal 1 }
    }
    if { !$signal } { lappend physical [$master getName] }
  }
}
write_verilog -remove_cells $physical $::env(OUT)/gcd_routed.v

# net table: pin and wire capacitance in F
set scene [sta::cmd_scene]
set fh [open $::env(OUT)/nets.txt w]
puts $fh "# net pin_cap_F wire_cap_F"
set count 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } { continue }
  set name [$net getName]
  set sta_net [sta::find_net $name]
  if { $sta_net eq "NULL" || $sta_net eq "" } {
    puts "nets.tcl: error: net $name is not in the timing graph"
    exit 1
  }
  set pin [$sta_net pin_capacitance $scene max]
  set wire [$sta_net wire_capacitance $scene max]
  puts $fh [format "%s %.6e %.6e" $name $pin $wire]
  incr count
}
close $fh
puts "nets.tcl: $count signal nets"
