current_design isetta_fdc

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# The flow reads this file again once the tree is built, and from then on the clock is propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set samples [get_ports {ring_a[*] ring_b[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_16 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $samples
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports en]
set_load 0.005 [all_outputs]

# SAMPLE INPUTS
# The samplers' CLK pins sit on the clk net itself, so their delays count from the port's edge.
# The logic's own flops sit on that net too once the tree is taken out, so the hold check sees
# only the wire delay between them.
# dfxtp_1 CLK to Q into about 4 fF (a short wire and one input pin): 0.1815 ns falling in
# ff_n40C_1v95 at 10 ps clock slew and 3.78 fF, 0.7743 ns rising in ss_n40C_1v60 at 224 ps
# clock slew and 4.04 fF.
set_input_delay -clock clk -min 0.18 $samples
set_input_delay -clock clk -max 0.78 $samples

# ENABLE
# en is asynchronous and passes a two-flop synchroniser, so it keeps only a bound of one period
# to the synchroniser's clears and has no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# OUTPUTS
# A register of the chip on the same clock takes code and valid. 2 ns covers its wire and setup.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
