current_design dryref_cal

set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]

# the bench's 5% derate, set here too so that the flow repairs against it
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# a fifth of the period at every port, far above the latch and level shifter delays of a few ns
set io_delay [expr {0.2 * $clk_period}]

# cmp and ready come from the negative-edge latches (dryref_latch) on clk
set_input_delay -clock clk -clock_fall $io_delay [get_ports {cmp ready}]

# the release of rst_n is timed for recovery and removal against the rising edge
set_input_delay -clock clk $io_delay [get_ports rst_n]

# trim and cal pass the level shifters and the DAC, which must settle before the latch samples
# cmp on the falling edge
set_output_delay -clock clk -clock_fall $io_delay [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
