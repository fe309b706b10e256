current_design amilog_seq

# CLOCK
# 10 MHz is the fastest frame clock the column is run at.
create_clock -name CLK -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DRIVE AND LOAD
# Every output feeds one sg13g2_buf_2 ahead of a level shifter, wire included.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT BUDGETS
# The tester or controller launches on the same clock, so inputs count from the tree's mean arrival.
# Outputs must leave 30 ns for the buffer and the level shifter (20 ns at most) within the cycle.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 30.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
