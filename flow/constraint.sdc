#------------------------------------------------------------------------------
# constraint.sdc   timing constraints of blechop_ctrl
#------------------------------------------------------------------------------

current_design blechop_ctrl

# Clock
set clk_period 156.25
create_clock -name clk -period $clk_period [get_ports clk]

# Port electrical
set data_inputs [get_ports {rst_n up_in dn_in chop_in}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# Inputs
# The modulator's registers on the same clock give up_in, dn_in, chop_in and
# the released reset within 10 ns of the edge and never sooner than 0.5 ns.
set_input_delay -clock clk -max 10.0 $data_inputs
set_input_delay -clock clk -min 0.5  $data_inputs

# tm_en comes from the tester, asynchronous to clk, into a two-register
# synchroniser: its path keeps a 10 ns bound and has no hold check.
set_input_delay -clock clk 0.0 [get_ports tm_en]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports tm_en]
set_false_path -hold -from [get_ports tm_en]

# Outputs
# Codes must settle within 5 ns of CLK at the port, tree included, because
# the DAC takes them from CLK plus 5 ns on.
set_output_delay -clock clk -max [expr {$clk_period - 5.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
