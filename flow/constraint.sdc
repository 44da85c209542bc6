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
# Each input is driven by a small gate of an analog block (a level shifter's or comparator's output
# stage, a NAP latch, the pump's detector). The outputs carry the top level's estimated wire load
# on arm, the larger of the two it gives.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.03 [all_outputs]

# Comparator outputs. They change only after cmp_clk rises, at the slowest decision time of the
# comparator bench (15.0 ns to valid, at ff_cold) plus 0.25 ns from valid to the latched output at
# ss_cold, which that bench does not print yet. The pin level shifter's fall was slower than its
# rise at ss_cold and ff_cold, which lengthens the high phase, so it adds nothing here.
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
# synchroniser. SPEED is taken by speed_q alone, which settles for a whole period before any other
# register uses it. Each fire line is latched low by the NAP at any time between decisions. Each
# input keeps a bound of half a period to all of its loads, so an edge that arrives before the
# comparators fire has settled everywhere by the falling edge that takes their decision.
set async_inputs [get_ports {en vcp_good speed fire_n[*]}]
set_input_delay -clock clk 0.0 $async_inputs
# bound in place of the clocked check
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from $async_inputs
# no hold relation to clk
set_false_path -hold -from $async_inputs
