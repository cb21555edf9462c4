#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set rtl [file join $here .. .. rtl kosar_ctrl.sv]
set bench [file join $here reset_test.sv]

# COMPILE
set channel [file tempfile image kosar_reset.vvp]
close $channel
if {[catch {exec iverilog -g2012 -o $image $bench $rtl 2>@1} message]} {
    file delete $image
    puts stderr $message
    exit 1
}

# RUN
set status [catch {exec vvp -n $image 2>@1} output]
file delete $image
if {$status} {
    puts stderr $output
    exit 1
}

set lines [regexp -all -inline -line {^unknown_outputs = \d+$} $output]
if {[llength $lines] != 1} {
    puts stderr $output
    exit 1
}
puts [lindex $lines 0]
