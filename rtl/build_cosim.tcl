#!/usr/bin/env tclsh

if {$argc != 1} {
    puts stderr "usage: build_cosim.tcl OUTPUT_FOLDER"
    exit 2
}

set here [file dirname [file normalize [info script]]]
set output [file normalize [lindex $argv 0]]
set sources [list [file join $here kosar_ctrl.sv] [file join $here kosar_ctrl_cosim.v]]
set library [file join $output kosar_ctrl_cosim.so]

set ngspice [auto_execok ngspice]
if {$ngspice eq ""} {
    puts stderr "ngspice not found on PATH"
    exit 1
}
set installed [file join [file dirname [file dirname [file normalize [lindex $ngspice 0]]]] \
    share ngspice scripts src]

# PATCHED SHIM
# The stock shim reads output bits with (1 << i), which is undefined past bit 31, so the
# 34-bit output vector lost SMP and CONV. A copy with 64-bit shifts is placed first on the
# ngspice source path, where vlnggen looks for the shim.
set shim [file join $output shim]
file delete -force $shim
file mkdir $shim
foreach item [glob -directory $installed *] {
    file copy $item $shim
}
set channel [open [file join $shim verilator_shim.cpp]]
set text [read $channel]
close $channel
set count [regsub -all {\(1 << } $text {(1ULL << } text]
if {$count == 0} {
    puts stderr "verilator_shim.cpp has no 32-bit shift to patch"
    exit 1
}
set channel [open [file join $shim verilator_shim.cpp] w]
puts -nonewline $channel $text
close $channel

set init [file join $output init]
file mkdir $init
set channel [open [file join $init .spiceinit] w]
puts $channel "setcs sourcepath = ( $shim \$sourcepath )"
close $channel

# BUILD
file delete $library
set ::env(SPICE_USERINIT_DIR) $init
cd $output
set status [catch {
    exec ngspice vlnggen -- --top-module kosar_ctrl_cosim {*}$sources < /dev/null >@ stdout 2>@ stderr
} message]
if {$status} {
    puts stderr "vlnggen failed: $message"
    exit 1
}
if {![file exists $library]} {
    puts stderr "vlnggen made no [file tail $library]"
    exit 1
}
puts $library
