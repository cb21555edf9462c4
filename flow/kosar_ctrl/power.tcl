source [file join [file dirname [info script]] load.tcl]
create_clock -name CLK -period $::env(CTRL_PERIOD) [get_ports CLK]
set_propagated_clock [all_clocks]

# RTL VCD ONTO THE NETLIST
# Every bit gets its own identifier, and time starts at the window's first stamp.
proc identifier {index} {
    set text ""
    while 1 {
        append text [format %c [expr {33 + $index % 94}]]
        set index [expr {$index / 94}]
        if {$index == 0} { return $text }
    }
}

proc rewrite_vcd {source target scope pins} {
    set input [open $source]
    set path {}
    set mapped {}
    set width [dict create]
    set targets [dict create]
    set count 0
    set timescale {}
    set header {}
    while {[gets $input line] >= 0} {
        append header $line " "
        if {[string first {$enddefinitions} $line] >= 0} { break }
    }
    set words [regexp -all -inline {\S+} $header]
    set position 0
    while {$position < [llength $words]} {
        set word [lindex $words $position]
        set end [lsearch -exact -start [expr {$position + 1}] $words {$end}]
        if {$end < 0} { break }
        set statement [lrange $words $position $end]
        set position [expr {$end + 1}]
        switch -- $word {
            {$timescale} { set timescale [join [lrange $statement 1 end-1] ""] }
            {$scope} { lappend path [lindex $statement 2] }
            {$upscope} { set path [lrange $path 0 end-1] }
            {$var} {
                lassign $statement - type size id name range
                if {$type ni {wire reg logic}} { continue }
                set where [join $path /]
                if {$where eq $scope} {
                    set base $name
                } elseif {[string first $scope/ $where] == 0} {
                    set base [string range $where [string length $scope/] end]/$name
                } else {
                    continue
                }
                dict set width $id $size
                set bits {}
                if {[regexp {^\[(\d+):(\d+)\]$} $range -> msb lsb]} {
                    for {set bit $lsb} {$bit <= $msb} {incr bit} {
                        lappend bits [list "$base\[$bit\]" [expr {$bit - $lsb}]]
                    }
                } else {
                    lappend bits [list $base 0]
                }
                foreach item $bits {
                    lassign $item key index
                    if {![dict exists $pins $key]} { continue }
                    foreach pin [dict get $pins $key] {
                        set new [identifier $count]
                        incr count
                        dict lappend targets $id [list $index $new]
                        lappend mapped [list $new $pin]
                    }
                }
            }
        }
    }
    if {$timescale eq ""} { error "no timescale in $source" }

    set output [open $target w]
    puts $output "\$timescale $timescale \$end"
    puts $output "\$scope module top \$end"
    foreach item $mapped {
        puts $output "\$var wire 1 [lindex $item 0] [lindex $item 1] \$end"
    }
    puts $output "\$upscope \$end"
    puts $output "\$enddefinitions \$end"

    set start {}
    set last [dict create]
    while {[gets $input line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "\$"} { continue }
        set first [string index $line 0]
        if {$first eq "#"} {
            set time [string range $line 1 end]
            if {$start eq ""} { set start $time }
            puts $output "#[expr {$time - $start}]"
            continue
        }
        if {$first in {b B}} {
            lassign [split [string range $line 1 end] " "] value id
        } else {
            set value $first
            set id [string range $line 1 end]
        }
        if {![dict exists $targets $id]} { continue }
        set size [dict get $width $id]
        set value [string tolower $value]
        if {[string length $value] < $size} {
            set fill [expr {[string index $value 0] in {x z} ? [string index $value 0] : "0"}]
            set value [string repeat $fill [expr {$size - [string length $value]}]]$value
        }
        foreach item [dict get $targets $id] {
            lassign $item index new
            set bit [string index $value end-$index]
            if {![dict exists $last $new] || [dict get $last $new] ne $bit} {
                dict set last $new $bit
                puts $output "$bit$new"
            }
        }
    }
    close $input
    close $output
    return [llength $mapped]
}

# NAMES
# The bench's VCD names RTL signals. Each register bit is found again as the Q pin of the flip-flop
# that synthesis named after it, and each clock gate by its instance, so that read_vcd annotates them.
set pins [dict create]
foreach cell [get_cells *] {
    set name [get_full_name $cell]
    set master [get_property $cell ref_name]
    if {[regexp {^(.+)\$_[A-Z0-9]+_[A-Z0-9]+_$} $name -> register]} {
        dict lappend pins $register $name/Q
    } elseif {$master eq "sg13g2_lgcp_1" && [regexp {^(.+)\.latch$} $name -> gate]} {
        dict lappend pins $gate/GCLK $name/GCLK
        dict lappend pins $gate/ENABLE $name/GATE
    }
}
foreach port [get_ports *] {
    set name [get_full_name $port]
    dict lappend pins $name $name
}

# POWER
# A gate-level VCD names every pin of the netlist under the controller's scope. A VCD of the RTL is first
# rewritten onto the register and clock-gate pins, and report_power propagates the rest.
if {[info exists ::env(CTRL_VCD_OUT)]} {
    set count [rewrite_vcd $::env(CTRL_VCD) $::env(CTRL_VCD_OUT) ctrl_bench/dut/ctrl $pins]
    puts "vcd_pins $count"
    read_vcd -scope top $::env(CTRL_VCD_OUT)
} else {
    read_vcd -scope ctrl_bench/dut/ctrl $::env(CTRL_VCD)
}
report_activity_annotation
report_power
