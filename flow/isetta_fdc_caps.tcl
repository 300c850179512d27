read_liberty $::env(FDC_LIBERTY)
read_db $::env(FDC_ODB)

# EXTRACTION
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FDC_RCX_RULES)
write_spef $::env(FDC_SPEF)
read_spef $::env(FDC_SPEF)

# WIRE LOADS
# Coupling capacitance is counted to ground, as OpenSTA reads it.
set scene [sta::cmd_scene]
set out [open $::env(FDC_CAPS) w]
foreach net [get_nets *] {
  if {[$net is_power] || [$net is_ground]} {
    continue
  }
  puts $out "[get_full_name $net] [$net wire_capacitance $scene max]"
}
close $out
