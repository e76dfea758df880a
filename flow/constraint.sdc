# pll_ctrl constraints

current_design pll_ctrl

# Clocks
create_clock -name ref_in -period 8.0 [get_ports ref_in]
set_clock_uncertainty -setup 0.2 [get_clocks ref_in]
set_clock_uncertainty -hold 0.05 [get_clocks ref_in]

# The divided oscillator clocks the Gray counters in band_search and
# lock_detector. Its period is set for the top of the tank's range (4.8 GHz / 32
# is 150 MHz) with some margin.
create_clock -name fdiv -period 6.4 [get_ports fdiv]
set_clock_uncertainty -setup 0.2 [get_clocks fdiv]
set_clock_uncertainty -hold 0.05 [get_clocks fdiv]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set synchronous_inputs [get_ports {reg_address* reg_write_data* reg_write_enable}]
set asynchronous_inputs [get_ports {wide cmp_out ref_good}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {ref_in fdiv rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $synchronous_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $asynchronous_inputs
set_load 0.01 [all_outputs]

# Port budgets against the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_in]
set_input_delay {*}$outside -max 2.0 $synchronous_inputs
set_input_delay {*}$outside -min 0.1 $synchronous_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The comparator, the PFD's wide flag and reference good change at any time
# and each enters a two-stage synchroniser. Bound the wire to the first
# stage to a quarter cycle and leave hold unchecked.
set_max_delay -ignore_clock_latency -from $asynchronous_inputs 2.0
set_false_path -hold -from $asynchronous_inputs

# rst_n is asserted asynchronously. Its release reaches ref_in registers
# through reset_sync, and the fdiv counters are released without regard to
# fdiv on purpose (only count differences are used), so only bound the wire.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 4.0
set_false_path -hold -from [get_ports rst_n]

# The Gray count crosses from fdiv to ref_in into two-stage synchronisers.
# Bound each bit to half an fdiv period so that the bits stay within one
# count of each other, and leave hold unchecked.
set_max_delay -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref_in] 3.2
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref_in]

# detector_run resets the lock detector's fdiv counter asynchronously, and
# its release is not synchronised to fdiv on purpose. Bound the wire to half
# a reference cycle.
set_max_delay -ignore_clock_latency -from [get_clocks ref_in] -to [get_clocks fdiv] 4.0
set_false_path -hold -from [get_clocks ref_in] -to [get_clocks fdiv]
