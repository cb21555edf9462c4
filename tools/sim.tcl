#!/usr/bin/env tclsh
# Runs one bench deck at one corner of the locked limits, by hand, in build/run/BENCH-CORNER.

if {$argc != 2} {
    puts stderr "usage: sim.tcl BENCH CORNER"
    exit 2
}
lassign $argv bench corner
set root [file normalize [file join [file dirname [info script]] ..]]

# CORNER TABLE
set channel [open [file join $root signoff kosar.limits.toml]]
set limits [read $channel]
close $channel
set found {}
foreach block [lrange [split [regsub -all {\[\[corner\]\]} $limits "\x01"] "\x01"] 1 end] {
    set block [lindex [split [regsub {\n\[} $block "\x02"] "\x02"] 0]
    if {[regexp {name = "([^"]+)"} $block -> name] && $name eq $corner} {
        set found $block
    }
}
if {$found eq ""} {
    puts stderr "no corner $corner in signoff/kosar.limits.toml"
    exit 2
}
regexp {process = "([^"]+)"} $found -> process
regexp {vdd = ([0-9.]+)} $found -> vdd
regexp {temp = (-?[0-9.]+)} $found -> temp
set res typ
set cap typ
regexp {res = "([^"]+)"} $found -> res
regexp {cap = "([^"]+)"} $found -> cap

# DECK AT THIS CORNER
set source [file join $root benches $bench.sp]
if {![file exists $source]} {
    puts stderr "no deck $source"
    exit 2
}
set channel [open $source]
set deck [read $channel]
close $channel
# The project's own includes are read in, so that $ROOT is replaced inside them too.
proc inline {text root} {
    set out {}
    foreach line [split [string map [list {$ROOT} $root] $text] "\n"] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [string match "$root/*" $path]} {
            set channel [open $path]
            append out [inline [read $channel] $root] "\n"
            close $channel
        } else {
            append out $line "\n"
        }
    }
    return $out
}
set deck [inline $deck $root]
regsub -all {mos_tt} $deck "mos_$process" deck
regsub -all {cap_typ} $deck "cap_$cap" deck
regsub -all {res_typ} $deck "res_$res" deck
# Decks carry no .temp, since the last one in a deck wins; the corner's is added here.
regsub -line {^\.end\s*$} $deck ".temp $temp\n.param vdd=$vdd\n.end" deck

set folder [file join $root build run $bench-$corner]
file mkdir $folder
set channel [open [file join $folder deck.sp] w]
puts -nonewline $channel $deck
close $channel

# RUN
set ::env(SPICE_USERINIT_DIR) [file join $root build spice]
cd $folder
set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
set channel [open run.log]
set log [read $channel]
close $channel
foreach line [split $log "\n"] {
    if {[regexp {^\s*\w+\s*=\s*[-+0-9.eE]+\s*$} $line] || [regexp -nocase {error|failed} $line]} {
        puts $line
    }
}
if {$status} {
    puts stderr "ngspice failed; see [file join $folder run.log]"
    exit 1
}
