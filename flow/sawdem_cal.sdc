# sawdem_cal constraints

# Carrier clock
# The squarer passes carriers from 20 to 40 MHz, so the period is that of the fastest.
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Interface cells
# The analog side meets clk, comp_out, trim, hold and hyst_en with
# sky130_fd_sc_hd__buf_2 cells. rst_n, tx and cal_done are given the same cell.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Asynchronous inputs
# comp_out comes from the free-running comparator and tx from the system's
# transmitter control, each into a two-flop synchroniser. rst_n clears every
# flop at once, and its release starts the divider and the search only through
# its own two-stage synchroniser. None has a phase to the carrier, so hold and
# removal are dropped, and the path from each pin is bounded to a fifth of a
# period instead.
set async_inputs [get_ports {comp_out rst_n tx}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# trim, hold and hyst_en set levels in the comparator that settle over
# the 16 carrier periods of a search step. They still get a fifth of a
# period of budget for the interface buffers, as does cal_done.
set_output_delay -max 5.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
