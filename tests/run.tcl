#!/usr/bin/env tclsh
# Structural tests of the netlists that the benches rest on.

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0

proc check {name condition detail} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# LEAF PORTS
# kosar_core instantiates each leaf by position, so a reordered pin in a schematic would wire it wrongly.
set ports {
    sampler    {IN TOP SMP TRACKB VNEG VDD VSS}
    bp_driver  {LVL MID PH1 OUT VREF VCM VDD VSS}
    comparator {INP INN CLKC OUTP OUTN VDD VSS}
    phase_gen  {CLK CONV SPD CLKC PH1 VDD VSS}
    trim_switch {IN BT BIT SMP SMPB JOIN JOINB VDD VSS}
    neg_pump   {CLK SPD EN VNEG VDD VSS}
    level_shift {IN OUT OUTB VDDD VDD VSS}
}
foreach {cell expected} $ports {
    set path [file join $root build xschem $cell.spice]
    set found {}
    if {[file exists $path]} {
        regexp -line "^\\.subckt $cell (.*)$" [slurp $path] -> found
    }
    check "$cell ports" {[string trim $found] eq $expected} "found '$found', expected '$expected'"
}

# ARRAY
set text [slurp [file join $root blocks cdac cdac.spice]]
regexp -line {^\.subckt cdac (.*)$} $text -> found
check "cdac ports" {$found eq "TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD BT8 BT7 VSS"} "found '$found'"
foreach {bottom count} {B8 254 BT8 2 B7 126 BT7 2 B6 64 B5 32 B4 16 B3 8 B2 4 B1 2 B0 1 BD 1} {
    set units [regexp -all -line "^XU\\S+ TOP $bottom cap_cmim w=2u l=2u$" $text]
    check "cdac $bottom units" {$units == $count} "$units units, expected $count"
}
check "cdac no m=" {![regexp -line {^X.* m=} $text]} "a unit carries m="

set scratch [file join $root build tests]
file mkdir $scratch
exec tclsh [file join $root blocks cdac cdac.tcl] [file join $scratch cdac.spice]
check "cdac.spice is what cdac.tcl writes" {[slurp [file join $scratch cdac.spice]] eq $text} "regenerate with tclsh blocks/cdac/cdac.tcl"

# NET NAMES
# ngspice folds case, so two names that differ only in case are one net.
foreach path [list [file join $root blocks kosar_core kosar_core.spice] [file join $root blocks kosar_adc kosar_adc.spice]] {
    set spellings [dict create]
    foreach line [split [string map {"\n+" " "} [slurp $path]] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || [string index [lindex $words 0] 0] in {* .}} {
            if {[string tolower [lindex $words 0]] ne ".subckt"} continue
        }
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0 || [string index $word 0] eq "\["} continue
            dict lappend spellings [string tolower $word] $word
        }
    }
    set clashes {}
    dict for {name found} $spellings {
        if {[llength [lsort -unique $found]] > 1} {
            lappend clashes [lsort -unique $found]
        }
    }
    check "[file tail $path] net names differ in more than case" {[llength $clashes] == 0} "$clashes"
}

# CORE WIRING
# Every leaf instance in kosar_core has as many nodes as its cell has ports.
set core [string map {"\n+" " "} [slurp [file join $root blocks kosar_core kosar_core.spice]]]
dict set ports cdac {TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD BT8 BT7 VSS}
foreach line [split $core "\n"] {
    set words [regexp -all -inline {\S+} $line]
    set cell [lindex $words end]
    if {[string match x* [lindex $words 0]] && [dict exists $ports $cell]} {
        set nodes [expr {[llength $words] - 2}]
        set wanted [llength [dict get $ports $cell]]
        check "kosar_core [lindex $words 0]" {$nodes == $wanted} "$nodes nodes for $wanted ports"
    }
}

# STRESS LIST OF THE HOLD BENCH ON PLATES
# The hold bench on plates takes drain, gate and source of every MOS of the p-side sampler and the pump from
# its own lists, so a device added to either schematic must appear there too.
proc bench_list {text name} {
    if {![regexp "set $name = \\((\[^)\]*)\\)" $text -> body]} {
        return {}
    }
    return [regexp -all -inline {\S+} [string map {"\n+" " "} $body]]
}
proc expected_terminals {cell instance outside} {
    global root
    set terminals {}
    foreach line [split [slurp [file join $root build xschem $cell.spice]] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase xm* [lindex $words 0]] || ![string match sg13_lv_* [lindex $words 5]]} continue
        foreach net [lrange $words 1 3] {
            set key [string toupper $net]
            lappend terminals [expr {[dict exists $outside $key] ? [dict get $outside $key] : "$instance.[string tolower $net]"}]
        }
    }
    return $terminals
}
set hold [slurp [file join $root benches hold_plates.sp]]
set listed {}
foreach drain [bench_list $hold drains] gate [bench_list $hold gates] source [bench_list $hold sources] {
    lappend listed $drain $gate $source
}
set wanted [concat \
    [expected_terminals sampler xsamp_p {IN inp TOP top_p SMP smp_en TRACKB smpb VNEG vneg VDD vdd VSS vss}] \
    [expected_terminals neg_pump xpump {CLK clk SPD spd_buf EN en VNEG vneg VDD vdd VSS vss}]]
check "hold bench on plates: stress list matches the sampler and pump netlists" {$listed eq $wanted && [llength $wanted] > 0} \
    "[expr {[llength $listed]/3}] devices listed, [expr {[llength $wanted]/3}] in the netlists"

# PUMP SUPPLY LIST OF THE POWER BENCH
# The pump's share of the power is the drain current of its PMOS with their source on VDD.
set supplied {}
foreach line [split [slurp [file join $root build xschem neg_pump.spice]] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match -nocase xm* [lindex $words 0]] && [lindex $words 3] eq "VDD"} {
        lappend supplied [string tolower [lindex $words 0]]
    }
}
set power [slurp [file join $root benches power.sp]]
set listed {}
foreach {match device} [regexp -all -inline -line {^let pump_current = pump_current \+ @n\.xadc\.xcore\.xpump\.(\w+)\.nsg13_lv_pmos\[ids\]$} $power] {
    lappend listed $device
}
check "power bench pump list matches the pump's PMOS on VDD" {$listed eq $supplied && [llength $supplied] > 0} \
    "listed '$listed', netlist '$supplied'"

# SUPPLY DOMAINS
# The controller and the pins CLK, EN and SPEED are on VDDD. A VDDD level on a VDD gate leaves its PMOS
# conducting, so every such net must pass a level shifter before it reaches a VDD gate.
set kit_ports [dict create]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
foreach line [split [slurp [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]] "\n"] {
    if {[regexp -nocase {^\.subckt (sg13g2_\w+) (.*)$} $line -> cell pins]} {
        dict set kit_ports $cell [string toupper [string trim $pins]]
    }
}
# Gate inputs and driven outputs of our leaves; the rest of their pins are analog or supplies.
set leaf_pins {
    sampler     {{SMP TRACKB} {}}
    bp_driver   {{LVL MID PH1} {}}
    comparator  {{CLKC} {OUTP OUTN}}
    phase_gen   {{CLK CONV SPD} {CLKC PH1}}
    trim_switch {{SMP SMPB JOIN JOINB} {}}
    neg_pump    {{CLK SPD EN} {}}
    level_shift {{} {OUT OUTB}}
}
# Returns "instance net" for every VDD gate input on a VDDD net of a kosar_core netlist.
proc domain_faults {text vddd_ports} {
    global kit_ports leaf_pins ports
    set domain [dict create]
    foreach net $vddd_ports { dict set domain [string tolower $net] VDDD }
    set instances {}
    foreach line [split [string map {"\n+" " "} $text] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} { lappend nodes $word }
        }
        set cell [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {[dict exists $kit_ports $cell]} {
            set pins [dict get $kit_ports $cell]
            set outputs {X Y Q Q_N GCLK}
            set inputs {}
            foreach pin $pins {
                if {$pin ni $outputs && $pin ni {VDD VSS}} { lappend inputs $pin }
            }
        } elseif {[dict exists $leaf_pins $cell]} {
            set pins [dict get $ports $cell]
            lassign [dict get $leaf_pins $cell] inputs outputs
        } else {
            continue
        }
        set map [dict create]
        foreach pin $pins node $nodes { dict set map $pin [string tolower $node] }
        set supply [expr {[dict exists $map VDD] ? [string toupper [dict get $map VDD]] : ""}]
        lappend instances [list [lindex $words 0] $cell $map $supply $inputs $outputs]
    }
    # Outputs take their driver's supply; shifters drive VDD nets.
    foreach instance $instances {
        lassign $instance name cell map supply inputs outputs
        foreach pin $outputs {
            if {[dict exists $map $pin]} { dict set domain [dict get $map $pin] $supply }
        }
    }
    set faults {}
    foreach instance $instances {
        lassign $instance name cell map supply inputs outputs
        if {$supply ne "VDD"} continue
        foreach pin $inputs {
            set net [dict get $map $pin]
            if {[dict exists $domain $net] && [dict get $domain $net] eq "VDDD"} {
                lappend faults "$name.$pin $net"
            }
        }
    }
    return $faults
}
set vddd_ports {CLK EN SMP CONV SPD LVL9 LVL8 LVL7 LVL6 LVL5 LVL4 LVL3 LVL2 LVL1 LVL0
    MID9 MID8 MID7 MID6 MID5 MID4 MID3 MID2 MID1 MID0}
set faults [domain_faults $core $vddd_ports]
check "kosar_core: no VDD gate input on a VDDD net" {[llength $faults] == 0} "$faults"

# A deliberate slip in a copy: phase_gen clocked from the unshifted CLK.
set patched [file join $scratch kosar_core_unshifted_clock.spice]
file copy -force [file join $root blocks kosar_core kosar_core.spice] $patched
exec patch -s $patched [file join $root tests cases kosar_core_unshifted_clock.patch]
set faults [domain_faults [string map {"\n+" " "} [slurp $patched]] $vddd_ports]
check "kosar_core with phase_gen on the unshifted CLK is caught" {[lsearch -glob $faults xphase.CLK*] >= 0} "$faults"

set adc [slurp [file join $root blocks kosar_adc kosar_adc.spice]]
check "kosar_adc bridges drive VDDD levels" {[regexp -line {^\.model ctrl_output dac_bridge .*out_high=\{vddd\}} $adc]
    && [regexp -line {^\.model ctrl_input adc_bridge in_low=\{vddd/2\} in_high=\{vddd/2\}} $adc]} "bridge levels are not VDDD"
check "kosar_adc output buffers on VDDD" {[regexp -all -line {^xbd\w+ \S+ \S+ VDDD VSS sg13g2_buf_1$} $adc] == 11} \
    "[regexp -all -line {^xbd\w+ \S+ \S+ VDDD VSS sg13g2_buf_1$} $adc] of 11 buffers on VDDD"

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
