#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set rtl [file join $root rtl kosar_ctrl.sv]
set model [file join $root model kosar_model.sv]
set folder [exec mktemp -d [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kosar_ctrl.XXXXXX]]

proc stop {text} {
    global folder
    file delete -force $folder
    puts stderr $text
    exit 1
}

# Compiles and runs one bench and returns its single line for the figure, with every other line of its output.
proc run {name figure sources} {
    global folder root
    set image [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        stop "$name: compile failed\n$message"
    }
    cd $root
    if {[catch {exec vvp -n $image 2>@1} output]} {
        stop "$name: run failed\n$output"
    }
    set lines [regexp -all -inline -line "^$figure = \\d+\$" $output]
    if {[llength $lines] != 1} {
        stop "$name: [llength $lines] lines of $figure\n$output"
    }
    set rest [regsub -all -line "^$figure = \\d+\n?" $output ""]
    return [list [lindex $lines 0] $rest]
}

# BENCHES
lassign [run reset_test unknown_outputs [list [file join $here reset_test.sv] $rtl]] reset_line reset_rest
lassign [run ctrl_bench failures [list [file join $here ctrl_bench.sv] $model $rtl]] bench_line bench_rest
file delete -force $folder

# Failed checks go to stderr, so that only the figures are on stdout.
if {![regexp {= 0$} $bench_line] && [string trim $bench_rest] ne ""} {
    puts stderr [string trim $bench_rest]
}
puts $reset_line
puts $bench_line
