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
    set path_cells($corner) $text
}

# DERATE FOR THE REDUCED SUPPLY
# The bench gives each kit cell's delay at 0.81 V and 1.08 V on slow models at -40 and 85 C. The largest
# ratio of the two, over cells and temperatures, stretches the slow Liberty's late timing.
proc spice {deck log} {
    global root
    set init $root/build/spice
    if {![file exists $init/.spiceinit]} { fail "no $init/.spiceinit, run make build/spice/.spiceinit" }
    if {[catch {exec env SPICE_USERINIT_DIR=$init ngspice -b $deck >& $log}]} {
        fail "ngspice failed on $deck, see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    return $text
}

set text [spice $root/flow/derate.sp $run/derate.log]
set derate 0
set measured {}
foreach {- cell temperature supply first second} [regexp -all -inline -line \
        {^delay (\S+) (\S+) (\S+) (\S+) (\S+)$} $text] {
    if {![string is double -strict $first] || ![string is double -strict $second] || $first <= 0 || $second <= 0} {
        fail "no delay for $cell at $temperature C and $supply V, see $run/derate.log"
    }
    set delay($cell,$temperature,$supply) [expr {$first + $second}]
    lappend measured $cell
}
set measured [lsort -unique $measured]
if {[llength $measured] == 0} { fail "no delays in $run/derate.log" }
foreach cell $measured {
    foreach temperature {-40 85} {
        foreach supply {1.08 0.81} {
            if {![info exists delay($cell,$temperature,$supply)]} {
                fail "no delay for $cell at $temperature C and $supply V, see $run/derate.log"
            }
        }
        set ratio [expr {$delay($cell,$temperature,0.81) / $delay($cell,$temperature,1.08)}]
        if {$ratio > $derate} {
            set derate $ratio
            set slowest "$cell at $temperature C"
        }
    }
}

# Every cell type on the worst setup paths must be one the bench measured, whatever its drive.
regexp -line {^path_cells (.*)$} $path_cells(slow) -> masters
foreach master $masters {
    regsub {^sg13g2_} $master {} type
    regsub {_\d+$} $type {} type
    if {[lsearch -regexp $measured "^${type}_\\d+\$"] < 0} {
        fail "$master is on a worst path but not in the derate bench"
    }
}

set env(CTRL_LIB) $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set env(CTRL_DERATE) $derate
set log $run/sta_reduced.log
if {[catch {exec openroad -no_init -no_splash -exit -threads 2 $design/sta.tcl >& $log}]} {
    fail "timing at the reduced supply failed, see $log"
}
unset env(CTRL_DERATE)
set file [open $log]
set text [read $file]
close $file
if {![regexp -line "^setup_slack ($number)\$" $text -> slack_reduced] || abs($slack_reduced) >= 1e20} {
    fail "no setup slack at the reduced supply, see $log"
}

# LEAKAGE AGAINST SUPPLY
# Leakage power at the reduced supply over that at the Liberty's, from the kit cells in static states:
# tt at 27 C for the typical Liberty, ff at -40 C for the fast one.
proc leakage_ratio {deck log high low} {
    set text [spice $deck $log]
    foreach supply [list $high $low] {
        if {![regexp -line "^leakage $supply (\\S+)\$" $text -> current($supply)] \
                || ![string is double -strict $current($supply)] || $current($supply) == 0} {
            fail "no leakage at $supply V, see $log"
        }
    }
    return [expr {$low * abs($current($low)) / ($high * abs($current($high)))}]
}

set leakage_typical [leakage_ratio $root/flow/leakage.sp $run/leakage_tt.log 1.2 0.9]

set file [open $root/flow/leakage.sp]
set deck [read $file]
close $file
set count 0
foreach {from to} {
    {^\.lib cornerMOSlv\.lib mos_tt$} {.lib cornerMOSlv.lib mos_ff}
    {^\.temp 27$} {.temp -40}
    {^\.param vdd=1\.2$} {.param vdd=1.32}
    {^foreach supply 1\.2 0\.9$} {foreach supply 1.32 0.99}
} {
    incr count [regsub -line $from $deck $to deck]
}
if {$count != 4} { fail "leakage.sp no longer has its four corner lines" }
set file [open $run/leakage_ff.sp w]
puts -nonewline $file $deck
close $file
set leakage_fast [leakage_ratio $run/leakage_ff.sp $run/leakage_ff.log 1.32 0.99]

# SWITCHING ACTIVITY
# The self-checking bench runs once a window, with a second top module that dumps the controller: the RTL,
# and the routed netlist on the kit's cell models without delays.
set power $run/power
file mkdir $power
set cells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set bench [list $root/tests/ctrl/ctrl_bench.sv $root/model/kosar_model.sv]
foreach {view sources} [list rtl [list $root/rtl/kosar_ctrl.sv] \
                            netlist [list $results/6_final.v $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v]] {
    set image $power/$view.vvp
    if {[catch {exec iverilog -g2012 -o $image {*}$bench {*}$sources $design/power_dump.sv >& $power/$view.log}]} {
        fail "$view bench compile failed, see $power/$view.log"
    }
    cd $root
    foreach window {fast slow off} {
        set vcd $power/${view}_$window.vcd
        file delete $vcd
        if {[catch {exec vvp -n $image +vcd=$vcd +window=$window >& $power/${view}_$window.log}] \
                || ![file exists $vcd]} {
            fail "no $view VCD of the $window window, see $power/${view}_$window.log"
        }
    }
    cd $run
}

# POWER
# report_power on the routed design with the bench's activity. Its Total row gives internal, switching
# and leakage power, in that order. The netlist VCD must annotate at least 99% of the pins: it names every
# cell pin, so a pin left over is a name that read_vcd did not match, and its activity would be propagated.
proc report_power_total {view window lib period} {
    global env design power
    set env(CTRL_LIB) $lib
    set env(CTRL_PERIOD) $period
    set env(CTRL_VCD) $power/${view}_$window.vcd
    if {$view eq "rtl"} {
        set env(CTRL_VCD_OUT) $power/${view}_${window}_pins.vcd
    } else {
        unset -nocomplain env(CTRL_VCD_OUT)
    }
    set log $power/power_${view}_$window.log
    if {[catch {exec openroad -no_init -no_splash -exit -threads 2 $design/power.tcl >& $log}]} {
        fail "power of the $view $window window failed, see $log"
    }
    set file [open $log]
    set text [read $file]
    close $file
    if {![regexp -line {^vcd\s+(\d+)$} $text -> annotated]
            || ![regexp -line {^unannotated\s+(\d+)$} $text -> unannotated]} {
        fail "no annotation count for the $view $window window, see $log"
    }
    set total [expr {$annotated + $unannotated}]
    if {$view eq "rtl"} {
        if {![regexp -line {^vcd_pins (\d+)$} $text -> pins] || $pins == 0 || $annotated != $pins} {
            fail "the $view $window VCD did not annotate the netlist, see $log"
        }
    } elseif {$total == 0 || $annotated < 0.99 * $total} {
        fail "the $view $window VCD annotated $annotated of $total pins, see $log"
    }
    if {[regexp {differs from SDC clock period} $text]} {
        fail "the $view $window VCD runs at another clock period, see $log"
    }
    if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> internal switching leakage sum]} {
        fail "no power total for the $view $window window, see $log"
    }
    foreach value [list $internal $switching $leakage $sum] {
        if {![string is double -strict $value]} { fail "no power total for the $view $window window, see $log" }
    }
    if {$sum <= 0} { fail "no power total for the $view $window window, see $log" }
    return [list $internal $switching $leakage $annotated $total]
}

set typical $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
set scale [expr {(0.9 / 1.2) ** 2}]
foreach view {netlist rtl} {
    foreach {rate window period} {250k fast 250 16k slow 3906.25} {
        lassign [report_power_total $view $window $typical $period] internal switching leakage annotated total
        set power_uw($view,$rate) [expr {1e6 * (($internal + $switching) * $scale + $leakage * $leakage_typical)}]
        set pins($view,$rate,annotated) $annotated
        set pins($view,$rate,total) $total
    }
}
lassign [report_power_total netlist off $fast 250] - - leakage
set leakage_nw [expr {1e9 * $leakage * $leakage_fast}]

# An estimate: Liberty power at 1.2 V (typical) or 1.32 V (fast) with the bench's activity, scaled to VDDD.
set file [open $run/power_summary.txt w]
puts $file "Estimate from report_power on the routed design, activity of the self-checking bench in Icarus."
puts $file "The netlist ran without delays, so glitches are not counted. At 250 kS/s the VCD annotated\
            $pins(netlist,250k,annotated) of $pins(netlist,250k,total) pins."
puts $file "Dynamic power scaled by (0.9/1.2)^2 = [format %.4f $scale]."
puts $file "Leakage scaled by [format %.4f $leakage_typical] (tt, 27 C, 0.9 V against 1.2 V) and by\
            [format %.4f $leakage_fast] (ff, -40 C, 0.99 V against 1.32 V), from kit cells in ngspice."
puts $file "Derate [format %.3f $derate] from $slowest, 0.81 V against 1.08 V on slow models."
close $file

puts "route_violations = $violations"
puts "slack_slow_ns = $slack(slow)"
puts "slack_fast_ns = $slack(fast)"
puts "derate_ratio = [format %.3f $derate]"
puts "slack_reduced_ns = $slack_reduced"
puts "power_250k_uw = [format %.3f $power_uw(netlist,250k)]"
puts "power_16k_uw = [format %.4f $power_uw(netlist,16k)]"
puts "power_pins_annotated = $pins(netlist,250k,annotated)"
puts "power_pins_total = $pins(netlist,250k,total)"
puts "power_250k_propagated_uw = [format %.3f $power_uw(rtl,250k)]"
puts "power_16k_propagated_uw = [format %.4f $power_uw(rtl,16k)]"
puts "leakage_fast_nw = [format %.3f $leakage_nw]"
