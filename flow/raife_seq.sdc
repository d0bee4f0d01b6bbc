# Wake sequencer in its SoC, times in ns and loads in pF

set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SoC side. The clock pin asks for edges of at most 1.2 ns, inside the 1.5 ns max_transition
# of every kit cell once the pin's own wire is added. The transistor benches run the
# sequencer with 5 ns edges as well, beyond the cells' Liberty data.
set_input_transition 1.2 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n en cnt[*]}]

# No input is synchronous to clk. Each gets the clock at zero delay, so that check_setup
# finds no unconstrained port, and the exceptions below give the real bounds.
set_input_delay -clock clk 0.0 [get_ports {rst_n en cnt[*]}]

# Analog switch gates plus the wire to them, and one SoC input on ready
set_load 0.05 [get_ports bias_en]
set_load 0.03 [get_ports {cm_rst amp_rst}]
set_load 0.02 [get_ports ready]

# Outputs settle within a fifth of the period after the clock edge
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# en and rst_n come from other SoC clock domains and only clear the flops. Any release time
# is safe, because only the first synchroniser flop can then load a one, so the recovery and
# removal checks give way to a bound that keeps the clear tree short.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {en rst_n}] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports {en rst_n}]

# The clear reaches the outputs through the flops in nanoseconds, where the analog side
# settles in microseconds, so the clock-relative output delays do not apply to it.
set_false_path -from [get_ports {en rst_n}] -to [all_outputs]

# cnt is written by the SoC before en rises and held while the front end is awake. It is
# loaded two synchroniser cycles after en, so one period is a safe bound.
set_max_delay $period -ignore_clock_latency -from [get_ports {cnt[*]}]
set_false_path -hold -from [get_ports {cnt[*]}]
