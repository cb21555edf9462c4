#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

# RUN FOLDER
set root [file dirname [file dirname [file normalize [info script]]]]
set design $root/flow/kosar_ctrl
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run $root/build/flow
}
file mkdir $run
if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
set flow $env(FLOW_HOME)
set platform $flow/platforms/ihp-sg13g2
set results $run/results/ihp-sg13g2/kosar_ctrl/base

# Yosys's abc hangs under a long TMPDIR or a dumb terminal.
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} { set env(TERM) xterm }

# FLOW
# Results of an earlier run are cleared, because make does not see a changed config.mk.
foreach folder {logs objects reports results} { file delete -force $run/$folder }
cd $run
set log $run/flow.log
if {[catch {exec make -f $flow/Makefile DESIGN_CONFIG=$design/config.mk WORK_HOME=$run NUM_CORES=2 >& $log}]} {
    fail "make failed, see $log"
}

# ROUTE VIOLATIONS
set report $run/reports/ihp-sg13g2/kosar_ctrl/base/5_route_drc.rpt
if {![file exists $report]} { fail "no $report" }
set file [open $report]
set violations [regexp -all -line {^\s*violation type:} [read $file]]
close $file

# CORNERS
# An infinite slack (1e30, nothing timed) counts as missing.
set number {-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?}
set env(CTRL_RESULTS) $results
set env(CTRL_SDC) $design/constraint.sdc
foreach {corner lib} [list slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
                          fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib] {
    set env(CTRL_LIB) $lib
    set log $run/sta_$corner.log
    if {[catch {exec openroad -no_init -no_splash -exit -threads 2 $design/sta.tcl >& $log}]} {
        fail "timing at the $corner corner failed, see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    set worst {}
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack ($number)\$" $text -> value] || abs($value) >= 1e20} {
            fail "no $check slack at the $corner corner, see $log"
        }
        lappend worst $value
    }
    set slack($corner) [tcl::mathfunc::min {*}$worst]
}

puts "route_violations = $violations"
puts "slack_slow_ns = $slack(slow)"
puts "slack_fast_ns = $slack(fast)"
