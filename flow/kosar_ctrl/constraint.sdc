# CLOCK
create_clock -name CLK -period 250 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR
# The decision is held from at most 100 ns after the rising edge and read at the falling edge.
set_input_delay -clock CLK -max 100 [get_ports {OUTP OUTN}]
set_input_delay -clock CLK -min 0 [get_ports {OUTP OUTN}]

# ASYNCHRONOUS INPUTS
# EN and SPEED enter through two-flop synchronisers, so only the wire to the first stage is bounded.
set_input_delay -clock CLK 0 [get_ports {EN SPEED}]
set_max_delay -ignore_clock_latency 10 -from [get_ports {EN SPEED}]
set_false_path -hold -from [get_ports {EN SPEED}]

# OUTPUTS
# The analog core must see every level settled by the next rising edge.
set_output_delay -clock CLK -max 10 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]
