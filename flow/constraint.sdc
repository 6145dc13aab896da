current_design cesmix_cal

# The flow reads the period for ABC from a variable of exactly this name.
set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_transition 1.0 [all_inputs]
set_load 0.05 [all_outputs]

# ENABLE
# EN only resets the flops. Its release needs no recovery check, because every flop that it
# resets loads its reset value again on the next edge, except the synchroniser's first stage.
set_input_delay 0.0 -clock clk [get_ports en]
set_false_path -from [get_ports en]

# COMPARATOR
# The comparator latches on the falling edge, and CMP settles within its latch delay after it.
set_input_delay -max 10.0 -clock clk -clock_fall [get_ports cmp]
set_input_delay -min 1.0 -clock clk -clock_fall [get_ports cmp]

# OUTPUTS
# TRIM and CMPEN must settle through the DAC and the IF before the next strobe, so every output
# is timed to the falling edge, with the IF's settling as the output delay.
set_output_delay -max 20.0 -clock clk -clock_fall [all_outputs]
set_output_delay -min 0.0 -clock clk -clock_fall [all_outputs]
