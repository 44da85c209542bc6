# VELDO controller constraints, times in ns

# loop clock
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Comparator clock, forwarded to the window comparators. A combinational generated clock keeps the
# timer from tracing its latency through the fire_enable register that gates it.
create_generated_clock -name cmp_clk -source [get_ports clk] -divide_by 1 -combinational [get_ports cmp_clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drive and load
# Every input comes from a minimum inverter on VCP (a level shifter's or a comparator's output
# buffer), and every output drives a gate of the drivers, the NAP or the comparators.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.03 [all_outputs]

# Comparator outputs. They change only after cmp_clk rises, at the slowest decision time of the
# comparator bench (15.0 ns at ff_cold) plus the output latch's 0.25 ns at ss_cold. The pin level
# shifter's fall is slower than its rise at every corner, so it lengthens the high phase and adds
# nothing here.
set decision_ns [expr {15.0 + 0.25}]
set comparator_outputs [get_ports {dec_fine dec_low dec_high valid_fine valid_low valid_high}]
set_input_delay -clock cmp_clk -max $decision_ns $comparator_outputs
set_input_delay -clock cmp_clk -min 0.0 $comparator_outputs

# The valid flags return to zero once cmp_clk falls, on the same clk edge that closes the clock
# gates' latches. Zero delay after that fall is the bound we can prove, so the gates get a hold
# check against it.
set valid_flags [get_ports {valid_fine valid_low valid_high}]
set_input_delay -clock cmp_clk -clock_fall -min 0.0 -add_delay $valid_flags

# unit enables
# The new count must reach the drivers before the comparators fire again on the next rising edge.
set unit_outputs [get_ports {arm fine_on[*] low_on[*] high_off[*]}]
set_output_delay -clock clk -max 0.0 $unit_outputs
set_output_delay -clock clk -min 0.0 $unit_outputs

# Asynchronous inputs. EN and VCP_GOOD assert the reset at once and are released through the reset
# synchroniser, SPEED is sampled into speed_q a whole period before it is used, and each fire line
# is latched low by the NAP at any time between decisions. Each keeps a bound of half a period to
# all of its loads, so an edge that arrives before the comparators fire has settled everywhere by
# the falling edge that takes their decision.
set async_inputs [get_ports {en vcp_good speed fire_n[*]}]
set_input_delay -clock clk 0.0 $async_inputs
# bound in place of the clocked check
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from $async_inputs
# no hold relation to clk
set_false_path -hold -from $async_inputs
