set results $::env(CTRL_RESULTS)

# ONE CORNER
read_liberty $::env(CTRL_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# WORST SLACK
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
