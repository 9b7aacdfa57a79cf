drc off

# OUTPUT
# Paths are relative to the project's root, where make layout starts Magic.
file mkdir build/layout
cd build/layout

# GRID
# Columns come in pairs: an even column as the kit draws the unit (plate left, bottom-plate
# contact right) and an odd one mirrored. Contacts then face contacts 0.4 um apart (met3.3d,
# wide metal) and plates face plates 1.14 um apart (capm.11 in Magic's rules, 1.34 um from a
# MIM to any other met3).
set side 16
set last [expr {$side + 1}]
set row_pitch 5.6

proc column_x {column} {
    expr {($column / 2) * 13.26 + ($column % 2) * 6.26}
}
proc mirror {column} {
    expr {$column % 2 ? -1 : 1}
}
proc row_y {row} {
    expr {$row * $::row_pitch}
}
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# PLACEMENT
# Core position (r, c) is grid row r + 1, column c + 1. The MSB takes the odd squares of a
# checkerboard. The even squares fall into orbits under the half turn and both diagonal
# mirrors, so every group below keeps its centroid at the centre and its x and y second
# moments equal.
set centre [expr {($side - 1) / 2.0}]
proc radius2 {cells} {
    set sum 0.0
    foreach {r c} $cells {
        set sum [expr {$sum + ($r - $::centre) ** 2 + ($c - $::centre) ** 2}]
    }
    expr {$sum / ([llength $cells] / 2)}
}

for {set r 0} {$r < $side} {incr r} {
    for {set c 0} {$c < $side} {incr c} {
        if {($r + $c) % 2} {set bit($r,$c) 7}
    }
}
set mid [expr {$side / 2}]
set bit([expr {$mid - 1}],[expr {$mid - 1}]) 0
set bit($mid,$mid) d
set bit([expr {$mid - 2}],[expr {$mid - 2}]) 1
set bit([expr {$mid + 1}],[expr {$mid + 1}]) 1

# four-square orbits off the diagonal, and the six diagonal pairs left over joined outer with inner
set far [expr {$side - 1}]
set groups {}
for {set r 0} {$r < $side} {incr r} {
    for {set c [expr {$r + 1}]} {$c < $far - $r} {incr c} {
        if {($r + $c) % 2 == 0} {
            lappend groups [list $r $c $c $r [expr {$far - $r}] [expr {$far - $c}] [expr {$far - $c}] [expr {$far - $r}]]
        }
    }
}
set pairs [expr {$mid - 2}]
for {set outer 0} {$outer < $pairs / 2} {incr outer} {
    set inner [expr {$pairs - 1 - $outer}]
    lappend groups [list $outer $outer [expr {$far - $outer}] [expr {$far - $outer}] \
        $inner $inner [expr {$far - $inner}] [expr {$far - $inner}]]
}

# Groups sorted by radius are dealt out like a ruler's marks (every second to b6, every fourth
# to b5, ... the middle one to b2), so each bit spans the whole radius range and a bowl-shaped
# gradient shifts every weight alike.
set keyed {}
foreach group $groups {
    lappend keyed [list [radius2 $group] $group]
}
set index 0
foreach item [lsort -real -index 0 $keyed] {
    incr index
    set zeros 0
    while {($index >> $zeros) % 2 == 0} {incr zeros}
    foreach {r c} [lindex $item 1] {set bit($r,$c) [expr {6 - $zeros}]}
}

# BIT LINE TRACKS
# A core row holds five bits at most. Their met2 tracks run under the row, MSB on top, 0.5 um
# apart, from the bit lines on the left to the last unit of their bit in the row. Two vss
# guard lines 1.5 um from the row's centre flank them: without those, Magic's extraction
# couples a track to the top plates through the met3 plates by about 0.0012 fF/um, so a bit's
# weight followed the length of its tracks and not its count of units.
set order {7 6 5 4 3 2 1 0 d}
for {set row 1} {$row <= $side} {incr row} {
    foreach name $order {set reach($row,$name) {}}
    for {set column 1} {$column <= $side} {incr column} {
        set reach($row,$bit([expr {$row - 1}],[expr {$column - 1}])) $column
    }
    set offset 1.0
    foreach name $order {
        if {$reach($row,$name) eq {}} continue
        set track($row,$name) [expr {[row_y $row] + $offset}]
        set offset [expr {$offset - 0.5}]
    }
}

# UNITS
# The kit's generator draws one unit, which every position then instantiates.
load piert_cdac_array
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 seed w 4 l 4
set unit [instance list celldef seed]
select cell seed
delete

for {set row 0} {$row <= $last} {incr row} {
    for {set column 0} {$column <= $last} {incr column} {
        set x [column_x $column]
        set y [row_y $row]
        set sign [mirror $column]
        getcell $unit [expr {$sign < 0 ? "h" : "0"}] child 0 0 parent [format %.3fum $x] [format %.3fum $y]

        if {$row == 0 || $row == $last || $column == 0 || $column == $last} {
            # dummy: plate joined to its contact, and to the vss shield on its plate side
            rect m4 [expr {$x + $sign * 1.0}] [expr {$y - 1.0}] [expr {$x + $sign * 2.5}] [expr {$y + 1.0}]
            rect m4 [expr {$x - $sign * 3.0}] [expr {$y - 1.0}] [expr {$x - $sign * 2.4}] [expr {$y + 1.0}]
            if {($row == 0 || $row == $last) && $sign > 0} {
                # contacts of the pair joined, so the shields meet along the dummy rows
                rect m4 [expr {$x + 2.8}] [expr {$y - 1.0}] [expr {$x + 3.46}] [expr {$y + 1.0}]
            }
        } else {
            # unit: one via2 from its met3 plate down to its own track
            set name $bit([expr {$row - 1}],[expr {$column - 1}])
            set via_x [expr {$x + $sign * 1.89}]
            set via_y $track($row,$name)
            rect via2 [expr {$via_x - 0.14}] [expr {$via_y - 0.14}] [expr {$via_x + 0.14}] [expr {$via_y + 0.14}]
        }
    }
}

# BIT LINES
# Vertical met3 lines left of the array, b7 nearest, each spanning the rows that hold its bit.
set left [expr {[column_x 0] - 5.0}]
foreach name $order {
    set line_x($name) [expr {$left - 0.4 - [lsearch $order $name] * 1.3}]
    set line_rows($name) {}
}
for {set row 1} {$row <= $side} {incr row} {
    foreach name $order {
        if {$reach($row,$name) eq {}} continue
        set track_y $track($row,$name)
        set end [expr {[column_x $reach($row,$name)] + [mirror $reach($row,$name)] * 1.89 + 0.2}]
        rect m2 [expr {$line_x($name) - 0.4}] [expr {$track_y - 0.14}] $end [expr {$track_y + 0.14}]
        rect via2 [expr {$line_x($name) - 0.14}] [expr {$track_y - 0.14}] [expr {$line_x($name) + 0.14}] [expr {$track_y + 0.14}]
        lappend line_rows($name) $track_y
    }

    # vss guard lines, tied to the dummy plates at both ends
    foreach offset {1.5 -1.5} {
        set guard_y [expr {[row_y $row] + $offset}]
        rect m2 [expr {[column_x 0] - 2.93}] [expr {$guard_y - 0.14}] [expr {[column_x $last] + 2.93}] [expr {$guard_y + 0.14}]
        foreach column [list 0 $last] {
            set via_x [expr {[column_x $column] + [mirror $column] * 1.89}]
            rect via2 [expr {$via_x - 0.14}] [expr {$guard_y - 0.14}] [expr {$via_x + 0.14}] [expr {$guard_y + 0.14}]
        }
    }
}
foreach name $order {
    set line_low($name) [expr {[tcl::mathfunc::min {*}$line_rows($name)] - 0.5}]
    set line_high [expr {[tcl::mathfunc::max {*}$line_rows($name)] + 0.5}]
    rect m3 [expr {$line_x($name) - 0.4}] $line_low($name) [expr {$line_x($name) + 0.4}] $line_high
}

# VSS SHIELDS
# One met4 strip in every plate-to-plate gap and at both outer edges, 0.4 um from the top
# plates, over the tracks where they leave the met3 plates.
set shield_bottom [expr {[row_y 0] - 2.2}]
set shield_top [expr {[row_y $last] + 2.2}]
for {set column -1} {$column <= $last} {incr column 2} {
    set shield_x [expr {$column < 0 ? [column_x 0] - 3.5 : [column_x $column] + 3.5}]
    rect m4 [expr {$shield_x - 0.565}] $shield_bottom [expr {$shield_x + 0.565}] $shield_top
}

# TOP PLATE
# A met4 finger over every core column, crossing every gap between rows the same way, then
# via4 above the last core row and met5 over the dummy row to a spine outside the array. The
# spine cannot be met4, because the vss shields run the array's full height on met4.
set finger_bottom [expr {[row_y 0] + 2.205}]
set finger_top [expr {[row_y $last] - 2.205}]
set top_via_y [expr {[row_y $side] + 2.8}]
set spine_y [expr {[row_y $last] + 3.0}]
for {set column 1} {$column <= $side} {incr column} {
    set finger_x [expr {[column_x $column] - [mirror $column] * 0.73}]
    rect m4 [expr {$finger_x - 0.8}] $finger_bottom [expr {$finger_x + 0.8}] $finger_top
    rect via4 [expr {$finger_x - 0.59}] [expr {$top_via_y - 0.59}] [expr {$finger_x + 0.59}] [expr {$top_via_y + 0.59}]
    rect m5 [expr {$finger_x - 0.8}] [expr {$top_via_y - 0.71}] [expr {$finger_x + 0.8}] [expr {$spine_y + 1.6}]
    if {$column == 1} {set spine_left [expr {$finger_x - 0.8}]}
}
set spine_right [expr {[column_x $last] + 6.0}]
rect m5 $spine_left $spine_y $spine_right [expr {$spine_y + 1.6}]

# PORTS
# in the schematic's order
set index 0
proc port_label {name layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make [incr ::index]
}
port_label top metal5 [expr {$spine_right - 1.6}] $spine_y $spine_right [expr {$spine_y + 1.6}]
foreach name {0 1 2 3 4 5 6 7 d} {
    port_label b$name metal3 [expr {$line_x($name) - 0.4}] $line_low($name) [expr {$line_x($name) + 0.4}] [expr {$line_low($name) + 0.8}]
}
set shield_x [expr {[column_x 0] - 3.5}]
port_label vss metal4 [expr {$shield_x - 0.565}] $shield_bottom [expr {$shield_x + 0.565}] [expr {$shield_bottom + 1.13}]

# WRITE
select top cell
writeall force $unit piert_cdac_array
gds write piert_cdac_array
quit -noprompt
