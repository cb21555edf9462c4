# ROUTED DESIGN AT ONE CORNER
set results $::env(CTRL_RESULTS)
read_liberty $::env(CTRL_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
