# CLOCK TREE
# The tree that CTS built is taken out again, so that every flop of the logic sits on the gated
# clock with the samplers. Its insertion delay exceeded the samplers' shortest clock to Q, which
# cost a delay buffer on every sample input, and its three clkbuf_16 switched every cycle.
# The delay buffers with which CTS balances the clk flops against those behind the held-register
# clock gate go with it.
# remove_buffers stops on the parasitics that CTS estimated, so the netlist is edited directly.
set block [ord::get_db_block]
set tree_buffers {}
set dummy_loads {}
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[string match "clkload*" $name]} {
    lappend dummy_loads $name
  } elseif {[string match "clkbuf_*" $name] || [string match "delaybuf_*" $name]} {
    lappend tree_buffers $name
  }
}
if {$tree_buffers eq {}} {
  error "CTS built no tree buffers"
}
foreach name $dummy_loads {
  delete_instance $name
}
foreach name $tree_buffers {
  set input [get_full_name [get_nets -of_objects [get_pins $name/A]]]
  set output [get_full_name [get_nets -of_objects [get_pins $name/X]]]
  set loads {}
  foreach pin [get_pins -of_objects [get_nets $output] -filter "direction == input"] {
    lappend loads [get_full_name $pin]
  }
  delete_instance $name
  foreach pin $loads {
    disconnect_pin $output $pin
    connect_pin $input $pin
  }
  delete_net $output
}

set ::clock_tree_built 1
log_cmd read_sdc $::env(FDC_SDC_FILE)
log_cmd estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
