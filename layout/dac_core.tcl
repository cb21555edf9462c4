# SETUP
set layout_dir [file dirname [file normalize [info script]]]
set build_dir [file normalize [file join $layout_dir .. build layout]]
file mkdir $build_dir
drc off
snap internal

# HALF ARRAY
load cdac -silent

# Every coordinate is in um and lands on the 5 nm grid.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {type x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $type
}

proc pin {name type x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $type
    select area label
    port make
}

# UNIT AND GRID
# The x pitch leaves room for a bottom-plate tab whose Via4 keeps 0.81 um from the MIM (MIM.i).
set pitch_x 3.94
set pitch_y 3.44
set columns 32
set rows 16
set mim_half 1.0                 ;# 2 x 2 um unit
set via_half 0.8                 ;# Vmim area, 0.2 um inside the MIM
set plate_x 1.6                  ;# Metal5 encloses the MIM by 0.6 um (MIM.c)
set plate_y 1.6
set top_half 0.82                ;# TopMetal1 strip 1.64 um (TM1.a)
set tab_reach 2.08               ;# tab edge from the unit centre
set via4_near 1.83               ;# Via4 inner edge from the unit centre
set track_width 0.2
set track_pitch 0.42

# PLACEMENT
# Columns are counted from the centre outwards on both sides. Whole columns hold C8, C7, C6
# and C5 in a ruler order, so that every bit spreads over the width. The two centre columns
# hold C4..C0 and CD, mirrored about the centre row.
set order {mixed 8 7 8 6 8 7 8 5 8 7 8 6 8 7 8}
# C1, C0 and CD have too few units for the symmetry, so they take the central 2 x 2 block:
# C1 on one diagonal, CD and C0 on the other.
set mixed_left  {4 4 4 4 3 3 2 D 1 2 3 3 4 4 4 4}
set mixed_right {4 4 4 4 3 3 2 1 0 2 3 3 4 4 4 4}

proc column_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}
proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

set bits_of_column {}
for {set column 0} {$column < $columns} {incr column} {
    if {$column < $columns / 2} {
        set step [lindex $order [expr {$columns / 2 - 1 - $column}]]
    } else {
        set step [lindex $order [expr {$column - $columns / 2}]]
    }
    if {$step eq "mixed"} {
        set bits [expr {$column < $columns / 2 ? $mixed_left : $mixed_right}]
    } else {
        set bits [lrepeat $rows $step]
    }
    lappend bits_of_column $bits
}

# Two units of C8 and two of C7 are trim units on plates of their own (BT8, BT7), placed as
# point-symmetric pairs next to the centre.
foreach {column row bit} {14 7 T8 17 8 T8 13 8 T7 18 7 T7} {
    lset bits_of_column $column $row $bit
}

# Unit counts must match the schematic.
array set count {}
foreach bits $bits_of_column {
    foreach bit $bits {
        incr count($bit)
    }
}
foreach {bit expected} {8 254 T8 2 7 126 T7 2 6 64 5 32 4 16 3 8 2 4 1 2 0 1 D 1} {
    if {$count($bit) != $expected} {
        puts stderr "C$bit has $count($bit) units, not $expected"
        exit 1
    }
}

# UNITS
# MIM, Vmim and the TopMetal1 patch of every unit; TOP runs as one TopMetal1 strip a column.
set top_row [expr {$rows - 1}]
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row]
        rect mimcap [expr {$x - $mim_half}] [expr {$y - $mim_half}] [expr {$x + $mim_half}] [expr {$y + $mim_half}]
        rect mimcc [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    }
    rect m6 [expr {$x - $top_half}] [expr {-$top_half}] [expr {$x + $top_half}] [expr {[row_y $top_row] + $top_half}]
}

# BOTTOM PLATES
# Neighbouring units of one bit in a column share one Metal5 plate, so that TOP crosses no gap
# there. Each plate group gets one tab on the column's outer side at its lowest unit.
set groups {}
for {set column 0} {$column < $columns} {incr column} {
    set bits [lindex $bits_of_column $column]
    set start 0
    for {set row 1} {$row <= $rows} {incr row} {
        if {$row == $rows || [lindex $bits $row] ne [lindex $bits $start]} {
            lappend groups [list $column $start [expr {$row - 1}] [lindex $bits $start]]
            set start $row
        }
    }
}

# The outer columns' plates reach further out. Inner plates also take the fringe of the next
# column's TOP strip, which the outer plates miss on the ring side; the wider margin makes it up.
set outer_extra 0.42
foreach group $groups {
    lassign $group column first last bit
    set x [column_x $column]
    set west_edge [expr {$x - $plate_x - ($column == 0 ? $outer_extra : 0)}]
    set east_edge [expr {$x + $plate_x + ($column == $columns - 1 ? $outer_extra : 0)}]
    rect m5 $west_edge [expr {[row_y $first] - $plate_y}] $east_edge [expr {[row_y $last] + $plate_y}]
}

# BIT TRACKS
# Metal3 tracks run south in the channel beside each column, outside the TOP strips. A column
# of one bit has one track under its tab; a mixed column has one track a bit.
proc side_of {column} {
    global columns
    return [expr {$column < $columns / 2 ? -1 : 1}]
}

set tracks {}                    ;# bit x top_y
foreach column [lsort -integer -unique [lmap group $groups {lindex $group 0}]] {
    set x [column_x $column]
    set side [side_of $column]
    set column_groups [lsearch -all -inline -index 0 $groups $column]
    set column_bits [lsort -unique [lmap group $column_groups {lindex $group 3}]]
    foreach bit $column_bits {
        if {[llength $column_bits] == 1} {
            set track_x [expr {$x + $side * ($via4_near + 0.1)}]
        } else {
            set index [lsearch [lsort -decreasing $column_bits] $bit]
            set track_x [expr {$x + $side * ($top_half + 0.31 + $index * $track_pitch)}]
        }
        set top_y -1e9
        foreach group $column_groups {
            lassign $group - first last group_bit
            if {$group_bit ne $bit} continue
            set y [row_y $first]
            set via_x [expr {$x + $side * ($via4_near + 0.1)}]
            # tab, Via4, Metal4 stub and Via3
            rect m5 [expr {$x + $side * $plate_x}] [expr {$y - 0.25}] [expr {$x + $side * $tab_reach}] [expr {$y + 0.25}]
            rect m4 [expr {min($via_x, $track_x) - 0.15}] [expr {$y - 0.3}] [expr {max($via_x, $track_x) + 0.15}] [expr {$y + 0.3}]
            rect via4 [expr {$via_x - 0.1}] [expr {$y - 0.1}] [expr {$via_x + 0.1}] [expr {$y + 0.1}]
            rect via3 [expr {$track_x - 0.1}] [expr {$y - 0.1}] [expr {$track_x + 0.1}] [expr {$y + 0.1}]
            set top_y [expr {max($top_y, $y)}]
        }
        lappend tracks [list $bit $track_x $top_y]
    }
}

# DUMMY RING
# Four MIM strips at the unit pitch around the array, both plates on VSS. They overlap like a
# pinwheel, so that each strip's one Vmim sits in a corner, diagonal to every TOP edge. Dummy
# units at the pitch would each need a TopMetal1 patch facing TOP across 2 to 3 um, about
# 0.1 fF of TOP to VSS a unit by Magic's sidewall rule.
set west [expr {[column_x 0] - $pitch_x}]
set east [expr {[column_x [expr {$columns - 1}]] + $pitch_x}]
set south [expr {[row_y 0] - $pitch_y}]
set north [expr {[row_y $top_row] + $pitch_y}]
set mim_space 0.6
set strips [list \
    [list [expr {$west - $mim_half}] [expr {$south + $mim_half + $mim_space}] [expr {$west + $mim_half}] [expr {$north + $mim_half}] n] \
    [list [expr {$west + $mim_half + $mim_space}] [expr {$north - $mim_half}] [expr {$east + $mim_half}] [expr {$north + $mim_half}] e] \
    [list [expr {$east - $mim_half}] [expr {$south - $mim_half}] [expr {$east + $mim_half}] [expr {$north - $mim_half - $mim_space}] s] \
    [list [expr {$west - $mim_half}] [expr {$south - $mim_half}] [expr {$east - $mim_half - $mim_space}] [expr {$south + $mim_half}] w]]

# The strip's Vmim is at its far end. TopMetal1 runs on to a TopVia1 onto the ring, 1.17 um from
# the Vmim, and a substrate tie sits under a Via4 stack past it.
set ties {}
foreach strip $strips {
    lassign $strip x1 y1 x2 y2 end
    rect m5 [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    rect mimcap $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    switch $end {
        n {set dx 0; set dy 1; set ex $cx; set ey $y2}
        s {set dx 0; set dy -1; set ex $cx; set ey $y1}
        e {set dx 1; set dy 0; set ex $x2; set ey $cy}
        w {set dx -1; set dy 0; set ex $x1; set ey $cy}
    }
    # Vmim 1.14 um, 0.2 um inside the strip's end
    set vx [expr {$ex - $dx * 0.77}]
    set vy [expr {$ey - $dy * 0.77}]
    rect mimcc [expr {$vx - 0.57}] [expr {$vy - 0.57}] [expr {$vx + 0.57}] [expr {$vy + 0.57}]
    # TopVia1 0.62 um, 1.2 um past the Vmim
    set tx [expr {$vx + $dx * 2.12}]
    set ty [expr {$vy + $dy * 2.12}]
    rect m6 [expr {min($vx, $tx) - 0.82}] [expr {min($vy, $ty) - 0.82}] [expr {max($vx, $tx) + 0.82}] [expr {max($vy, $ty) + 0.82}]
    rect via5 [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]
    # substrate tie, 1.5 um past the TopVia1
    set sx [expr {$tx + $dx * 1.5}]
    set sy [expr {$ty + $dy * 1.5}]
    rect m5 [expr {min($ex, $sx) - 0.6 - abs($dy)}] [expr {min($ey, $sy) - 0.6 - abs($dx)}] \
        [expr {max($ex, $sx) + 0.6 + abs($dy)}] [expr {max($ey, $sy) + 0.6 + abs($dx)}]
    lappend ties [list $sx $sy]
}

proc tie {x y} {
    rect psd [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect psc [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    foreach metal {m1 m2 m3 m4} {
        rect $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
foreach place $ties {
    tie {*}$place
}

# TOP JOIN AND EXIT
# A TopMetal2 bar joins the strips between rows 12 and 13, above the highest tab, and leaves
# north over the empty centre channel.
set join_y [expr {([row_y 12] + [row_y 13]) / 2.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    rect m6 [expr {$x - 0.95}] [expr {$join_y - 0.95}] [expr {$x + 0.95}] [expr {$join_y + 0.95}]
    rect via6 [expr {$x - 0.95}] [expr {$join_y - 0.95}] [expr {$x + 0.95}] [expr {$join_y + 0.95}]
}
rect m7 [expr {[column_x 0] - 1.0}] [expr {$join_y - 1.0}] [expr {[column_x [expr {$columns - 1}]] + 1.0}] [expr {$join_y + 1.0}]
set centre_x [expr {([column_x [expr {$columns / 2 - 1}]] + [column_x [expr {$columns / 2}]]) / 2.0}]
set cell_top [expr {$north + $mim_half + 0.6}]
rect m7 [expr {$centre_x - 1.0}] $join_y [expr {$centre_x + 1.0}] $cell_top
pin TOP m7 [expr {$centre_x - 1.0}] [expr {$cell_top - 2.0}] [expr {$centre_x + 1.0}] $cell_top

# BUSES
# One Metal2 line a bit south of the ring, B8 nearest. Each track ends on its bit's line, and
# the track nearest the centre runs on to the south edge as the bit's pin.
set bus_names {8 7 6 5 4 3 2 1 0 D T8 T7}
set bus_width 0.6
set bus_pitch 1.0
set bus_top [expr {$south - $mim_half - 0.6 - 1.0}]
foreach bit $bus_names {
    set index [lsearch $bus_names $bit]
    set bus_y($bit) [expr {$bus_top - $index * $bus_pitch}]
}
set cell_bottom [expr {$bus_y([lindex $bus_names end]) - 1.0}]

foreach bit $bus_names {
    set bit_tracks [lsearch -all -inline -index 0 $tracks $bit]
    set xs [lmap track $bit_tracks {lindex $track 1}]
    set y $bus_y($bit)
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $bus_width / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $bus_width / 2}]
    set pin_x [lindex [lsort -real -command {apply {{a b} {
        global centre_x
        expr {abs($a - $centre_x) < abs($b - $centre_x) ? -1 : 1}
    }}} $xs] 0]
    foreach track $bit_tracks {
        lassign $track - x top_y
        set end [expr {$x == $pin_x ? $cell_bottom : $y - 0.15}]
        rect m3 [expr {$x - $track_width / 2}] $end [expr {$x + $track_width / 2}] [expr {$top_y + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set name [expr {$bit eq "D" ? "BD" : "B$bit"}]
    pin $name m3 [expr {$pin_x - $track_width / 2}] $cell_bottom [expr {$pin_x + $track_width / 2}] [expr {$cell_bottom + 0.4}]
}

# VSS leaves from the south-west tie on Metal3, west of every track.
lassign [lindex $ties 3] vss_x vss_y
rect m3 [expr {$vss_x - 0.3}] $cell_bottom [expr {$vss_x + 0.3}] $vss_y
pin VSS m3 [expr {$vss_x - 0.3}] $cell_bottom [expr {$vss_x + 0.3}] [expr {$cell_bottom + 0.6}]

# CHECKS FROM THE PLACEMENT
# Spaces beside every wide line drawn, from the coordinates above.
proc check_space {what space rule} {
    puts [format "wide-line space: %-58s %.3f um (rule %.2f um)" $what $space $rule]
    if {$space < $rule - 1e-6} {
        puts stderr "$what: space $space um under $rule um"
        exit 1
    }
}
puts "LU.b: the array has no N+ area outside a well; 4 substrate ties sit in the ring's corners"
check_space "Metal5 plate to plate in a column" [expr {$pitch_y - 2 * $plate_y}] 0.24
check_space "Metal5 plate to the next column's plate" [expr {$pitch_x - 2 * $plate_x}] 0.24
check_space "Metal5 plate to the next column's tab" [expr {$pitch_x - $plate_x - $tab_reach}] 0.24
check_space "Metal5 ring to a plate, north and south" [expr {$pitch_y - $plate_y - 1.6}] 0.24
check_space "Metal5 ring to the outer column's tab, west and east" [expr {$pitch_x - 1.6 - $tab_reach}] 0.24
check_space "Metal5 ring to the outer column's plate, west and east" [expr {$pitch_x - 1.6 - $plate_x - $outer_extra}] 0.24
check_space "Metal2 bus (0.6 um) to bus" [expr {$bus_pitch - $bus_width}] 0.24
set bus_west [expr {[column_x 0] - $via4_near - 0.1 - 0.3}]
set bus_east [expr {[column_x [expr {$columns - 1}]] + $via4_near + 0.1 + 0.3}]
check_space "Metal2 tie pad (0.6 um) to the buses, south-east" [expr {[lindex $ties 2 0] - 0.3 - $bus_east}] 0.24
check_space "Metal2 and Metal3 tie pads (0.6 um) to the buses and tracks, south-west" \
    [expr {$bus_west - [lindex $ties 3 0] - 0.3}] 0.24
puts "wide-line space: the tie pads are the only Metal1, one in each corner"
puts "wide-line space: no Metal5 wider than 10 um and no TopMetal2 wider than 5 um is drawn"

# OUTPUT
select top cell
puts "cdac bounding box (um): [box values]"
gds write [file join $build_dir cdac.gds]

# BOTTOM-PLATE DRIVER
cellname create bp_driver
load bp_driver

# Procedures and placement live in their own namespace, so that the cell can share one
# Magic script with others.
namespace eval bp_driver {
    variable cell_width 5.70
    variable cell_height 10.70
    variable p_edge 1.90
    variable n_edge 3.70
    variable y
    variable track
    variable drawn

    # Poly runs along x, so a transistor's width is its diffusion's extent in x. Rows are
    # source/drain nodes and gates in turn, 0.40 um apart; rows 6 and 7, and 15 and 16, are both
    # nodes at a diffusion break and sit 0.60 um apart.
    for {set row 0} {$row <= 22} {incr row} {
        set y($row) [expr {0.80 + 0.40 * $row + ($row >= 7 ? 0.20 : 0) + ($row >= 16 ? 0.20 : 0)}]
    }
    for {set k 0} {$k <= 10} {incr k} {
        set track($k) [expr {0.89 + 0.41 * $k}]
    }

    # Every rectangle drawn is kept by layer, so that the tie distance and the wide-line spaces
    # are measured on the placement itself.
    array set drawn {}

    # SHAPES
    proc rect {layer x1 y1 x2 y2} {
        variable drawn
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
        lappend drawn($layer) [list $x1 $y1 $x2 $y2]
    }

    proc square {layer x y size} {
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    proc hline {layer y x1 x2 {width 0.21}} {
        set half [expr {$width / 2.0}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    proc vline {layer x y1 y2 {width 0.20}} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    proc gate_contact {y x} {
        square poly $x $y 0.30
        square pc $x $y 0.16
    }

    proc track_span {k from to} {
        variable y
        variable track
        variable cell_height
        set y1 [expr {$from eq "bottom" ? 0 : $y($from) - 0.145}]
        set y2 [expr {$to eq "top" ? $cell_height : $y($to) + 0.145}]
        vline m2 $track($k) $y1 $y2
    }

    proc rail_drop {x y pad_width pad_height} {
        square via1 $x $y 0.20
        rect m2 [expr {$x - $pad_width / 2.0}] [expr {$y - $pad_height / 2.0}] \
            [expr {$x + $pad_width / 2.0}] [expr {$y + $pad_height / 2.0}]
        square via2 $x $y 0.20
    }

    proc pin {index name layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $index
    }

    proc draw {} {
        variable y
        variable track
        variable cell_width
        variable cell_height
        variable p_edge
        variable n_edge

        # WELL AND TIES
        rect nwell 0 0.16 2.80 10.55
        rect nsd 0.24 0.40 0.54 10.31
        rect psd 5.06 0.40 5.36 10.31
        for {set tie 0} {$tie < 20} {incr tie} {
            set tie_y [expr {0.55 + 0.50 * $tie}]
            square nsc 0.39 $tie_y 0.16
            square psc 5.21 $tie_y 0.16
        }
        rect m1 0.25 0.40 0.53 10.31
        rect m1 5.07 0.40 5.35 10.31

        # DIFFUSION
        # P strips end at p_edge and N strips start at n_edge; the channel between them holds
        # the gate contacts and four M2 tracks.
        foreach {width y1 y2} [list \
            0.50 [expr {$y(0) - 0.15}] [expr {$y(6) + 0.15}] \
            0.50 [expr {$y(7) - 0.15}] $y(11) \
            0.80 $y(11) [expr {$y(15) + 0.15}] \
            1.00 [expr {$y(16) - 0.15}] [expr {$y(22) + 0.15}]] {
            rect pdiff [expr {$p_edge - $width}] $y1 $p_edge $y2
        }
        foreach {width y1 y2} [list \
            0.30 [expr {$y(0) - 0.15}] [expr {$y(6) + 0.15}] \
            0.45 [expr {$y(7) - 0.15}] $y(11) \
            0.30 $y(11) $y(15) \
            1.00 $y(15) [expr {$y(22) + 0.15}]] {
            rect ndiff $n_edge $y1 [expr {$n_edge + $width}] $y2
        }

        # SHARED GATES
        # row, P width, N width, contact x
        foreach {row p_width n_width contact_x} {
            1 0.50 0.30 2.95
            3 0.50 0.30 2.53
            5 0.50 0.30 2.80
            8 0.50 0.45 3.00
            10 0.50 0.45 2.80
            12 0.80 0.30 3.00
            14 0.80 0.30 2.70
        } {
            hline poly $y($row) [expr {$p_edge - $p_width - 0.18}] [expr {$n_edge + $n_width + 0.18}] 0.13
            gate_contact $y($row) $contact_x
        }

        # OUTPUT GATES
        # The output stage drives different gates on its P and N sides.
        foreach {row side contact_x} {
            17 p 2.12
            19 p 2.12
            19 n 3.48
            21 p 2.12
            21 n 2.90
        } {
            if {$side eq "p"} {
                hline poly $y($row) [expr {$p_edge - 1.18}] $contact_x 0.13
            } else {
                hline poly $y($row) $contact_x [expr {$n_edge + 1.18}] 0.13
            }
            gate_contact $y($row) $contact_x
        }

        # DIFFUSION CONTACTS
        foreach row {0 2 4 6 7 9 11} { square pdc 1.65 $y($row) 0.16 }
        foreach x {1.25 1.75} { square pdc $x $y(15) 0.16 }
        foreach row {0 4 6 7 11 13 15} { square ndc 3.85 $y($row) 0.16 }
        foreach row {16 18 20 22} {
            foreach x {1.05 1.40 1.75} { square pdc $x $y($row) 0.16 }
            foreach x {3.85 4.20 4.55} { square ndc $x $y($row) 0.16 }
        }

        # METAL1
        # One 0.21 um line a row: rows 0.40 um apart keep the 0.18 um space, and the line is
        # tall enough to land a via anywhere along it.
        foreach {row x1 x2} {
            0 0.25 1.78     0 1.975 3.98
            1 2.385 3.08
            2 1.52 2.265
            3 2.40 3.085
            4 0.25 1.78     4 3.72 5.35
            5 1.975 2.93
            6 1.52 3.98
            7 0.25 1.78     7 2.795 3.98
            8 2.87 3.905
            9 0.745 3.085
            10 1.565 2.93
            11 0.25 1.78    11 3.72 5.35
            12 2.87 3.905
            13 2.795 3.98
            14 2.57 3.495
            15 1.12 3.085   15 3.72 5.35
            16 0.92 2.265   16 3.72 5.35
            17 0.745 2.25
            18 0.92 2.675   18 3.72 5.35
            19 0.745 2.25   19 2.795 3.61
            20 0.92 4.68
            21 1.565 2.25   21 2.77 3.495
            22 0.92 4.68
        } {
            hline m1 $y($row) $x1 $x2
        }

        # METAL2
        # net, track, from, to, and the rows where it drops to Metal1
        foreach {net k from to drops} {
            MID 4 bottom 1 {1}
            PH1 5 bottom 3 {3}
            LVL 7 bottom 12 {8 12}
            mn 3 0 10 {0 2 5 10}
            mn 2 10 21 {10 21}
            sel 6 6 21 {6 14 21}
            upn 5 7 9 {7 9}
            upn 0 9 19 {9 17 19}
            dn 5 13 19 {13 15 19}
            OUT 3 16 top {16 20}
        } {
            track_span $k $from $to
            foreach row $drops { square via1 $track($k) $y($row) 0.20 }
        }

        # RAILS
        # VDD, VSS, VREF and VCM run in Metal3 across the whole cell, so that drivers placed side
        # by side join them.
        foreach row {4 11 18 22} { hline m3 $y($row) 0 $cell_width 0.50 }
        rail_drop 0.39 $y(4) 0.38 0.38
        rail_drop 5.21 $y(11) 0.38 0.38
        rail_drop $track(4) $y(18) 0.20 0.72
        rail_drop $track(4) $y(22) 0.20 0.72

        # PORTS
        set index 0
        foreach {name k} {LVL 7 MID 4 PH1 5} {
            pin [incr index] $name m2 [expr {$track($k) - 0.10}] 0 [expr {$track($k) + 0.10}] 0.30
        }
        pin [incr index] OUT m2 [expr {$track(3) - 0.10}] [expr {$cell_height - 0.30}] \
            [expr {$track(3) + 0.10}] $cell_height
        foreach {name row} {VREF 18 VCM 22 VDD 4 VSS 11} {
            pin [incr index] $name m3 0 [expr {$y($row) - 0.25}] 0.50 [expr {$y($row) + 0.25}]
        }
    }

    # PLACEMENT CHECKS
    proc rect_distance {x y r} {
        lassign $r x1 y1 x2 y2
        set dx [expr {max($x1 - $x, 0, $x - $x2)}]
        set dy [expr {max($y1 - $y, 0, $y - $y2)}]
        return [expr {hypot($dx, $dy)}]
    }

    # Two shapes that do not touch and face each other give their space and the length over
    # which they face; shapes that only meet corner to corner give nothing.
    proc facing {a b} {
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        set x_gap [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
        set y_gap [expr {max($by1 - $ay2, $ay1 - $by2)}]
        if {$x_gap > 0 && $y_gap < 0} {
            return [list $x_gap [expr {min($ay2, $by2) - max($ay1, $by1)}]]
        }
        if {$y_gap > 0 && $x_gap < 0} {
            return [list $y_gap [expr {min($ax2, $bx2) - max($ax1, $bx1)}]]
        }
        return {}
    }

    proc check {} {
        variable drawn
        set failures 0

        # LU.b
        # Every N+ diffusion outside the well is sampled on a 0.05 um grid, edges included.
        set tie_distance 0
        foreach r $drawn(ndiff) {
            lassign $r x1 y1 x2 y2
            set nx [expr {int(ceil(($x2 - $x1) / 0.05))}]
            set ny [expr {int(ceil(($y2 - $y1) / 0.05))}]
            for {set i 0} {$i <= $nx} {incr i} {
                for {set j 0} {$j <= $ny} {incr j} {
                    set px [expr {min($x1 + 0.05 * $i, $x2)}]
                    set py [expr {min($y1 + 0.05 * $j, $y2)}]
                    set nearest 1e9
                    foreach tie $drawn(psd) {
                        set nearest [expr {min($nearest, [rect_distance $px $py $tie])}]
                    }
                    set tie_distance [expr {max($tie_distance, $nearest)}]
                }
            }
        }
        puts [format "LU.b: largest N+ to ptap distance %.2f um (limit 20)" $tie_distance]
        if {$tie_distance > 20.0} { incr failures }

        # WIDE-LINE SPACES
        # Only the Metal3 rails reach the cell's sides, where the next driver continues them.
        foreach {rule layers width run space} {
            M1.e m1 0.30 1.0 0.22
            M1.f m1 10.0 10.0 0.60
            Mn.e {m2 m3 m4 m5} 0.39 1.0 0.24
            Mn.f {m2 m3 m4 m5} 10.0 10.0 0.60
            TM2.bR m7 5.0 50.0 5.0
        } {
            foreach layer $layers {
                set shapes [expr {[info exists drawn($layer)] ? $drawn($layer) : {}}]
                set wide 0
                set smallest ""
                foreach a $shapes {
                    lassign $a x1 y1 x2 y2
                    if {min($x2 - $x1, $y2 - $y1) <= $width} continue
                    incr wide
                    foreach b $shapes {
                        set pair [facing $a $b]
                        if {$pair eq "" || [lindex $pair 1] <= $run} continue
                        if {$smallest eq "" || [lindex $pair 0] < $smallest} {
                            set smallest [lindex $pair 0]
                        }
                    }
                }
                if {$wide == 0} {
                    puts "$rule $layer: none drawn"
                } elseif {$smallest eq ""} {
                    puts "$rule $layer: $wide wide lines, none facing another over more than $run um"
                } else {
                    puts [format "%s %s: %d wide lines, smallest space %.2f um (limit %.2f)" \
                        $rule $layer $wide $smallest $space]
                    if {$smallest < $space} { incr failures }
                }
            }
        }
        return $failures
    }
}

# GDS
if {[catch {bp_driver::draw; set failures [bp_driver::check]} message]} {
    puts stderr "bp_driver: $message"
    exit 1
}
select top cell
gds write [file join $build_dir bp_driver.gds]
puts [format "bp_driver: %.2f x %.2f um" $bp_driver::cell_width $bp_driver::cell_height]
if {$failures > 0} {
    puts stderr "bp_driver: $failures placement rules broken"
    exit 1
}
quit -noprompt
