#!/usr/bin/env tclsh
# Usage: tclsh benches/model.tcl linearity|dynamic|agreement
# A command bench of signoff/kosar.toml. It simulates the blocks at this corner and seed, builds the
# model's parameters from them and runs the real-number model in Icarus.

set root [pwd]
set kind [lindex $argv 0]
if {$kind ni {linearity dynamic agreement}} {
    puts stderr "usage: tclsh benches/model.tcl linearity|dynamic|agreement"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VREF SIGNOFF_VCM SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "error: $name is not set; run through signoff"
        exit 1
    }
}
set run $env(SIGNOFF_DIR)
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed $env(SIGNOFF_SEED)
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# BLOCK SIMULATIONS
# Each deck keeps its title line; the corner's models, the cells and the kit's gates follow it.
proc simulate {deck extra} {
    global root run pdk env
    set lines [split [slurp $deck] "\n"]
    set includes [list \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    foreach path $extra {
        lappend includes ".include $path"
    }
    set name [file rootname [file tail $deck]]
    set text [join [concat [lrange $lines 0 0] $includes [lrange $lines 1 end]] "\n"]
    set text [string map [list {$ROOT} $root] $text]
    spit [file join $run $name.sp] $text

    set init [file join $root build spice]
    if {![file exists [file join $init .spiceinit]]} {
        fail "build/spice/.spiceinit is missing; run make first"
    }
    set env(SPICE_USERINIT_DIR) $init
    set log [file join $run $name.log]
    set status [catch {exec ngspice -b $name.sp -o $log 2>@1} message]
    set output [expr {[file exists $log] ? [slurp $log] : ""}]
    if {$status || [regexp -nocase -line {^\s*error\y|simulation\(s\) aborted|timestep too small} $output]} {
        fail "ngspice stopped on $name.sp: see $log"
    }
    set values [dict create]
    foreach {line key value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} $output] {
        if {![string is double -strict $value]} {
            fail "$name.sp printed $key = $value"
        }
        dict set values $key $value
    }
    return $values
}

proc need {values keys deck} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            fail "$deck printed no $key"
        }
    }
}

cd $run

# Weights and Cp of both arrays, in fF.
set caps [simulate [file join $root benches model array.sp] {}]
set cap_keys {}
foreach side {p n} {
    for {set k 0} {$k < 13} {incr k} {
        lappend cap_keys cap_$side$k
    }
}
need $caps $cap_keys array.sp

# Comparator offset and decision time.
set comparator [simulate [file join $root benches model comparator.sp] {}]
need $comparator {offset decision_ns} comparator.sp

# Preamplifier noise, through a copy of the comparator with its integrating nodes as ports.
set netlist [slurp $env(SIGNOFF_NETLIST)]
if {![regexp -nocase -line {^\.subckt comparator (.*)$} $netlist -> ports]} {
    fail "no comparator in $env(SIGNOFF_NETLIST)"
}
set start [string first ".subckt comparator " [string tolower $netlist]]
set end [string first ".ends" [string tolower $netlist] $start]
set body [string range $netlist $start [expr {$end + 4}]]
set body [regsub -nocase -line {^\.subckt comparator .*$} $body ".subckt comparator_probe [string trim $ports] xp xn"]
if {![regexp -nocase -line {^\S+ xp } $body] || ![regexp -nocase -line {^\S+ xn } $body]} {
    fail "the comparator has no nets xp and xn"
}
spit [file join $run comparator_probe.spice] $body
simulate [file join $root benches model noise.sp] [list [file join $run comparator_probe.spice]]

# The preamplifier integrates for about the decision time T, so its input-referred noise is
# sigma^2 = integral of S(f) sinc^2(pi f T) df, an estimate, since ngspice has no periodic noise
# analysis. Flicker noise below the inverse of a 4096-sample record at 250 kS/s acts as offset and is
# left out.
set integration [expr {[dict get $comparator decision_ns] * 1e-9}]
if {$integration <= 0} {
    fail "decision time [dict get $comparator decision_ns] ns"
}
set spectrum {}
foreach line [split [slurp noise.txt] "\n"] {
    if {[llength $line] == 2 && [string is double -strict [lindex $line 0]] && [string is double -strict [lindex $line 1]]} {
        lappend spectrum [lindex $line 0] [lindex $line 1]
    }
}
if {[llength $spectrum] < 100} {
    fail "noise.txt holds [expr {[llength $spectrum] / 2}] points"
}
set variance 0.0
set previous {}
foreach {frequency density} $spectrum {
    if {$frequency < 1.0 / (4096 * 4e-6)} continue
    set x [expr {acos(-1) * $frequency * $integration}]
    set weighted [expr {$density * $density * (sin($x) / $x) ** 2}]
    if {$previous ne ""} {
        lassign $previous last_frequency last_weighted
        set variance [expr {$variance + ($frequency - $last_frequency) * ($weighted + $last_weighted) / 2}]
    }
    set previous [list $frequency $weighted]
}
set noise [expr {sqrt($variance)}]

# Sampler on-resistance from 0 to 0.9 V.
set ron_keys {}
for {set k 0} {$k < 10} {incr k} {
    lappend ron_keys ron$k
}
set sampler [simulate [file join $root benches model sampler.sp] {}]
need $sampler $ron_keys sampler.sp

# MODEL PARAMETERS
set parameters [list \
    vref $env(SIGNOFF_VREF) \
    vcm $env(SIGNOFF_VCM) \
    temperature [expr {$env(SIGNOFF_TEMP) + 273.15}] \
    offset [dict get $comparator offset] \
    noise $noise \
    seed $seed]
foreach key $cap_keys {
    lappend parameters $key [dict get $caps $key]
}
foreach key $ron_keys {
    lappend parameters $key [dict get $sampler $key]
}
set text ""
foreach {key value} $parameters {
    append text "$key $value\n"
}
spit model.txt $text

# MODEL
proc model {arguments} {
    global root
    if {![file exists model.vvp]} {
        if {[catch {exec iverilog -g2012 -o model.vvp \
                [file join $root model kosar_model_tb.sv] \
                [file join $root model kosar_model.sv] \
                [file join $root rtl kosar_ctrl.sv] 2>@1} message]} {
            fail "iverilog: $message"
        }
    }
    if {[catch {exec vvp -n model.vvp +model=model.txt {*}$arguments 2>@1} output]} {
        fail "vvp: $output"
    }
    return $output
}

proc metrics {arguments} {
    global root
    if {[catch {exec python3 [file join $root model adc_metrics.py] {*}$arguments 2>@1} output]} {
        fail "adc_metrics: $output"
    }
    return $output
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        fail "no figure $name in:\n$text"
    }
    return $value
}

set unit [expr {([dict get $caps cap_p0] + [dict get $caps cap_p1] + [dict get $caps cap_p2] \
    + [dict get $caps cap_p3] + [dict get $caps cap_p4] + [dict get $caps cap_p5] + [dict get $caps cap_p6] \
    + [dict get $caps cap_p7] + [dict get $caps cap_p8] + [dict get $caps cap_p9] + [dict get $caps cap_p10] \
    + [dict get $caps cap_p11]) / 512.0}]
puts [format "offset_mv = %.3f" [expr {[dict get $comparator offset] * 1e3}]]
puts [format "noise_uv = %.1f" [expr {$noise * 1e6}]]
puts [format "decision_ns = %.2f" [dict get $comparator decision_ns]]
puts [format "cp_p_ff = %.2f" [dict get $caps cap_p12]]
puts [format "cp_n_ff = %.2f" [dict get $caps cap_n12]]
puts [format "unit_ff = %.3f" $unit]
puts [format "ron_max_ohm = %.0f" [tcl::mathfunc::max {*}[lmap key $ron_keys {dict get $sampler $key}]]]

switch $kind {
    linearity {
        # 18432 conversions over 1.04 of full scale: 17.3 hits a code. DNL and INL are static, so the
        # ramp runs without noise, which the SNDR row judges; with it, 17 hits a code scatter the
        # estimate by about 0.25 LSB a code.
        model {+mode=ramp +samples=18432 +over=1.04 +noiseless +codes=codes.txt}
        set result [metrics {linearity codes.txt --min-hits 16 --profile profile.csv}]
        foreach name {dnl_lsb inl_lsb missing_codes} {
            puts "$name = [figure $result $name]"
        }
    }
    dynamic {
        # 2031 cycles in 4096 samples at 250 kS/s: 123.96 kHz.
        set output [model {+mode=sine +samples=4096 +cycles=2031 +codes=codes.txt}]
        set result [metrics {sndr codes.txt --samples 4096 --cycles 2031 --spectrum spectrum.csv}]
        foreach name {sndr_db enob_bits signal_dbfs} {
            puts "$name = [figure $result $name]"
        }
        foreach name {vref_charge_cu vcm_charge_cu} {
            puts "$name = [figure $output $name]"
        }
    }
    agreement {
        # The transistor sweep, with the signoff models and cells in place of its own.
        set sweep [slurp [file join $root benches sweep.sp]]
        set kept {}
        foreach line [split $sweep "\n"] {
            if {[regexp -nocase {^\.lib\s} $line] || [regexp -nocase {^\.include \$ROOT/build/cells\.spice} $line]
                    || [regexp -nocase {^\.include sg13g2_stdcell\.spice} $line] || [regexp -nocase {^\.param vdd=} $line]} {
                continue
            }
            lappend kept $line
        }
        # kosar_adc names the controller's shared object under $ROOT, which ngspice does not expand.
        set adc [string map [list {$ROOT} $root] [slurp [file join $root blocks kosar_adc kosar_adc.spice]]]
        spit [file join $run kosar_adc.spice] $adc
        set kept [string map [list {$ROOT/blocks/kosar_adc/kosar_adc.spice} [file join $run kosar_adc.spice]] $kept]
        spit [file join $run sweep_deck.sp] [join $kept "\n"]
        set transistor [simulate [file join $run sweep_deck.sp] {}]
        set codes {103 298 513 606 777 920}
        need $transistor {out1 out2 out3 out4 out5 out6} sweep.sp

        # The same six inputs through the model, one conversion each.
        set lsb [expr {2.0 * $env(SIGNOFF_VREF) / 1024}]
        spit points.txt [join [lmap code $codes {expr {($code - 511.5) * $lsb}}] "\n"]\n
        model {+mode=points +points=points.txt +codes=codes.txt}
        set model_codes [split [string trim [slurp codes.txt]] "\n"]
        if {[llength $model_codes] != 6} {
            fail "the model wrote [llength $model_codes] codes"
        }
        set worst 0
        for {set k 1} {$k <= 6} {incr k} {
            set model_code [lindex $model_codes [expr {$k - 1}]]
            set transistor_code [expr {round([dict get $transistor out$k])}]
            puts "transistor_code$k = $transistor_code"
            puts "model_code$k = $model_code"
            set worst [expr {max($worst, abs($model_code - $transistor_code))}]
        }
        puts "error_lsb = $worst"

        # Charge of one conversion at code 683, the power bench's input, after a settled first frame.
        spit points.txt [join [lrepeat 4 [expr {(683 - 511.5) * $lsb}]] "\n"]\n
        set output [model {+mode=points +points=points.txt +codes=codes.txt}]
        foreach name {vref_charge_cu vcm_charge_cu} {
            puts "${name}_683 = [figure $output $name]"
        }
    }
}
