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
set samples [get_ports {even_a[*] even_b[*] odd_a[*] odd_b[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $samples
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports en]
set_load 0.005 [all_outputs]

# SAMPLE INPUTS
# Each bank of samplers is clocked through an or2_4 from the clk net itself, so its outputs count
# from the port's edge. The or2_4 into a bank's 14 clock pins and wire takes 0.19 ns at ff, -40 C
# (transistor level, extracted cells) and up to 0.61 ns at ss_n40C_1v60 (Liberty, with the gated
# clock's slower edge). dfxtp_1 clock to Q is 0.1815 ns falling in ff_n40C_1v95 at 10 ps clock
# slew and 3.78 fF, and at ss_n40C_1v60 0.83 ns unloaded and about 1.0 ns into the sample net.
set_input_delay -clock clk -min 0.35 $samples
set_input_delay -clock clk -max 1.60 $samples

# ENABLE
# en is asynchronous and passes a two-flop synchroniser, so it keeps only a bound of one period
# to the synchroniser's clears and has no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# OUTPUTS
# A register of the chip on the same clock takes code and valid. 2 ns covers its wire and setup.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
