source [file join [file dirname [info script]] load.tcl]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REDUCED SUPPLY
# The measured delay ratio multiplies the late derate of cell and wire delays and of the cells' own
# setup and recovery times.
if {[info exists ::env(CTRL_DERATE)]} {
    set late [expr {1.05 * $::env(CTRL_DERATE)}]
    set_timing_derate -late -cell_delay $late
    set_timing_derate -late -net_delay $late
    set_timing_derate -late -cell_check $late
    puts "late_derate $late"
}

# WORST SLACK
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"

# CELLS ON THE WORST PATHS
# The worst setup path of every path group, clock paths included.
set masters {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 1 -endpoint_path_count 1] {
    foreach point [get_property $path_end points] {
        set pin [get_property $point pin]
        if {[get_property $pin is_port]} { continue }
        lappend masters [get_property [get_cells -of_objects $pin] ref_name]
    }
}
puts "path_cells [lsort -unique $masters]"
