drc off

# OUTPUT
# Paths are relative to the project's root, where make layout starts Magic.
file mkdir build/layout
cd build/layout
load piert_comparator

# DRAWING HELPERS
# Every coordinate is in um, on the 5 nm grid. The cell's vertical axis is x = 0.
proc um {value} {
    format %.3fum $value
}
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# met1 reaches 0.03 um past the cut along y, or along x for a gate pad
proc via1 {x y {along y}} {
    set reach_x [expr {$along eq "x" ? 0.16 : 0.13}]
    set reach_y [expr {$along eq "x" ? 0.13 : 0.16}]
    rect m1 [expr {$x - $reach_x}] [expr {$y - $reach_y}] [expr {$x + $reach_x}] [expr {$y + $reach_y}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# met2 runs vertically, met3 horizontally, met1 carries the supply rails
proc vertical {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}
proc track {y x1 x2} {
    rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}
proc line1 {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# TAPS
proc ptap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}
proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    rect nsc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# DEVICES
# The kit's generator draws one cell for each size, without a guard ring, and every device of
# that size is an instance of it centred on (x, y). Source is the left strip and drain the
# right, or the other way round for a device wired as its neighbour's mirror image (flip 1).
proc device {name kind w l x y {flip 0}} {
    set size $kind/$w/$l
    if {![info exists ::generated($size)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 seed w $w l $l nf 1 guard 0
        set ::generated($size) [instance list celldef seed]
        select cell seed
        delete
    }
    box values 0 0 0 0
    getcell $::generated($size) child 0 0 parent [um $x] [um $y]
    set ::device($name) [list $kind $w $l $x $y $flip]

    # both gate pads widened to met1's minimum area, whether or not a via lands on them
    set half [expr {max(0.16, $l / 2.0 - 0.02)}]
    foreach dir {1 -1} {
        set pad_y [gate_y $name $dir]
        rect m1 [expr {$x - $half}] [expr {$pad_y - 0.13}] [expr {$x + $half}] [expr {$pad_y + 0.13}]
    }
}
proc gate_y {name dir} {
    lassign $::device($name) kind w l x y
    expr {$y + $dir * ($w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275))}
}
proc strip_x {name side} {
    lassign $::device($name) kind w l x y flip
    set offset [expr {$l / 2.0 + 0.145}]
    expr {($side eq "s") != $flip ? $x - $offset : $x + $offset}
}

# via1 at the end of a source or drain strip that faces dir (1 up, -1 down)
proc pin {name side dir} {
    lassign $::device($name) kind w l x y
    set pin_x [strip_x $name $side]
    set pin_y [expr {$y + $dir * ($w / 2.0 - 0.16)}]
    via1 $pin_x $pin_y
    list $pin_x $pin_y
}

# via1 on the gate pad that faces dir, above the gate's centre (c), above strip s or d, or at x
proc gate {name dir {over c}} {
    lassign $::device($name) kind w l x y
    set pin_y [gate_y $name $dir]
    switch -- $over {
        c {set pin_x $x}
        s - d {set pin_x [strip_x $name $over]}
        default {set pin_x $over}
    }
    set half [expr {max(0.145, $l / 2.0 - 0.02)}]
    rect m1 [expr {min($pin_x - 0.16, $x - $half)}] [expr {$pin_y - 0.13}] \
        [expr {max($pin_x + 0.16, $x + $half)}] [expr {$pin_y + 0.13}]
    via1 $pin_x $pin_y x
    list $pin_x $pin_y
}

# a pin's met2 down or up to a met3 track at track_y, running on to end_y when given
proc to_track {pin track_y {end_y {}}} {
    lassign $pin x y
    if {$end_y eq {}} {set end_y $track_y}
    foreach far [list $track_y $end_y] {vertical $x $y $far}
    via2 $x $track_y
}
# a pin's met2 to a met1 line or rail at line_y
proc to_line {pin line_y {end_y {}}} {
    lassign $pin x y
    if {$end_y eq {}} {set end_y $line_y}
    foreach far [list $line_y $end_y] {vertical $x $y $far}
    via1 $x $line_y
}
# two pins joined by one met2 run
proc join_pins {first second} {
    vertical [lindex $first 0] [lindex $first 1] [lindex $second 1]
}

# STRONGARM CORE
# Rows from the top: input quad, tail and integration devices with the latch NMOS, then the
# PMOS. Partners are placed by translation, so each pair has the same source and drain order
# and the same gate direction. Their pins are therefore not mirror images, and every wire of a
# balanced pair is drawn over the same span as its partner's.
set y_inp -0.5
set y_inn -1.2
set y_tail -5.05
set y_xp -5.8
set y_xn -6.55
set y_rail_top -7.3
set y_pair -11.4
set y_clki -14.3
set y_rail_mid -14.8
set core_half 10.0
set y_edge -32.4
set input_x 4.8
set inn_trim 1.0
set op_trim 0.21
set onb_trim 0.5
set xp_trim 0.06

# input quad, ABBA between dummies
set quad_y -3.3
foreach {name x} {dummyl -6.0 inp1 -3.6 inn1 -1.2 inn2 1.2 inp2 3.6 dummyr 6.0} {
    device $name nfet 2 1 $x $quad_y
}
foreach name {inp1 inp2} {
    to_track [gate $name 1] $y_inp
    to_track [pin $name s -1] $y_tail
    to_track [pin $name d -1] $y_xp $y_xn
}
foreach name {inn1 inn2} {
    to_track [gate $name 1] $y_inn $y_inp
    to_track [pin $name s -1] $y_tail
    to_track [pin $name d -1] $y_xn
}
foreach name {dummyl dummyr} {
    foreach pin [list [pin $name s -1] [pin $name d -1] [gate $name -1]] {
        to_line $pin $y_rail_top
    }
}

# inputs from the cell's top edge
set y_top 1.0
foreach {x track} [list -$input_x $y_inp $input_x $y_inn] {
    to_track [list $x $y_top] $track $y_inn
}
track $y_inp [expr {-$input_x - 0.165}] [expr {$input_x + 0.165}]
track $y_inn [expr {-$input_x - 0.165 - $inn_trim}] [expr {$input_x + 0.165 + $inn_trim}]

# second row
set row_y -9.1
device tail nfet 0.42 4 0.3 $row_y
device intp nfet 2 3 -4.8 $row_y
device intn nfet 2 3 4.8 $row_y
device latchnp nfet 1 0.3 -7.8 $row_y
device latchnn nfet 1 0.3 7.8 $row_y
device bufpn nfet 0.42 0.15 -9.3 $row_y
device bufnn nfet 0.42 0.15 9.74 $row_y
ptap [expr {-$core_half - 1.2}] [expr {$core_half + 1.2}] $y_rail_top

to_line [pin tail s 1] $y_rail_top
set tail_drain [pin tail d 1]
to_track $tail_drain $y_tail
set tail_gate [gate tail -1 -1.4]
foreach name {intp intn bufpn bufnn} {
    to_line [pin $name s 1] $y_rail_top
}
foreach name {intp intn} {
    to_line [pin $name d 1] $y_rail_top
}
set intp_gate [gate intp 1]
set intn_gate [gate intn 1]
to_track $intp_gate $y_xp
to_track $intn_gate $y_xn $y_xp
to_track [pin latchnp s 1] $y_xp
to_track [pin latchnn s 1] $y_xn $y_xp

# tail over xp, and a vss shield of the same span under xn
track $y_tail -4.41 4.41
track $y_xp [expr {-8.3 - $xp_trim}] [expr {8.3 + $xp_trim}]
track $y_xn -8.3 8.3
track $y_rail_top -4.41 4.41
foreach x {-4.3 4.3} {stack $x $y_rail_top}

# PMOS row
set row_y -13.3
device latchpp pfet 1 0.3 -7.8 $row_y
device latchpn pfet 1 0.3 7.8 $row_y
device bufpp pfet 0.42 0.15 -9.3 $row_y
device bufnp pfet 0.42 0.15 9.74 $row_y
device resetop pfet 0.42 0.15 -6.62 $row_y
device reseton pfet 0.42 0.15 6.18 $row_y
device resetxp pfet 0.42 0.15 -5.02 $row_y
device resetxn pfet 0.42 0.15 4.58 $row_y
device tailpre pfet 0.42 0.15 2.225 $row_y
ntap [expr {-$core_half - 1.8}] [expr {$core_half + 1.8}] $y_rail_mid
foreach name {latchpp latchpn bufpp bufnp resetop reseton resetxp resetxn tailpre} {
    to_line [pin $name s -1] $y_rail_mid
}

# latch: drains and gates of each column in one met2 run
join_pins [pin latchnp d -1] [pin latchpp d 1]
join_pins [gate latchnp -1 s] [gate latchpp 1 s]
join_pins [pin latchnn d -1] [pin latchpn d 1]
join_pins [gate latchnn -1 s] [gate latchpn 1 s]
join_pins [gate bufpn -1 s] [gate bufpp 1 s]
join_pins [gate bufnn -1 s] [gate bufnp 1 s]
set opb_pin [pin bufpp d -1]
set onb_pin [pin bufnp d -1]
set drop_top [lindex [pin bufpn d -1] 1]
join_pins [list [lindex $opb_pin 0] $drop_top] $opb_pin
join_pins [pin bufnn d -1] $onb_pin

# resets, and the xp, xn and tail drains carried up past the second row
to_line [pin resetop d 1] $y_pair
to_line [pin reseton d 1] $y_pair
join_pins [pin resetxp d 1] $intp_gate
join_pins [pin resetxn d 1] $intn_gate
join_pins [pin tailpre d 1] $tail_drain

# clki under the PMOS row, where the reset gates drop to it
foreach name {resetop reseton resetxp resetxn tailpre} {
    to_track [gate $name -1 d] $y_clki
}
via2 [lindex $tail_gate 0] $y_clki
track $y_clki -6.565 6.565

# CROSS-COUPLING
# op and on run at one height, one over the other: op on met1 and on on met3 left of the
# axis, the other way round right of it, so each carries the same wire. Near the axis op
# crosses over on met3 and on under on met1.
set pair_half 9.685
line1 $y_pair [expr {-$pair_half - $op_trim}] -0.7
track $y_pair 0.7 [expr {$pair_half + $op_trim}]
track $y_pair -$pair_half -0.25
line1 $y_pair 0.25 $pair_half
set over [expr {$y_pair + 0.7}]
set under [expr {$y_pair - 0.7}]
via1 -0.7 $y_pair
via2 0.7 $y_pair
foreach x {-0.7 0.7} {
    vertical $x $y_pair $over
    via2 $x $over
}
track $over -0.865 0.865
via2 -0.25 $y_pair
via1 0.25 $y_pair
foreach x {-0.25 0.25} {
    vertical $x $under $y_pair
    via1 $x $under
}
line1 $under -0.41 0.41

foreach x {-7.505 -9.52} {via1 $x $y_pair}
via2 7.505 $y_pair
via2 -8.095 $y_pair
foreach x {8.095 9.52} {via1 $x $y_pair}

# SR LATCH, OUTPUT AND CLOCK BUFFERS
# Each PMOS sits above its NMOS, so drains and gates of a column share one met2 run across
# the tracks. The set half is the mirror image of the clear half, so opb and onb meet their
# gates alike. The series PMOS of each half are joined drain to source by a met1 bridge.
set y_sides -18.4
set y_q -19.1
set y_qb -19.8
set y_clkb -20.5
set y_clk -21.2
set y_rail_bottom -23.9
set row_y -16.6
foreach {name w x flip} {clearpd 0.84 -8.0 0 clearpf 0.84 -6.9 0 setpd 0.84 8.0 1 setpf 0.84 6.9 1
        outp 0.84 3.5 0 clk1p 0.84 -3.0 0 clk2p 2 -1.62 0} {
    device $name pfet $w 0.15 $x $row_y $flip
}
set row_y -22.6
foreach {name w x flip} {clearnd 0.42 -8.0 0 clearnf 0.42 -6.9 0 setnd 0.42 8.0 1 setnf 0.42 6.9 1
        outn 0.42 3.5 0 clk1n 0.42 -3.0 0 clk2n 1 -1.62 0} {
    device $name nfet $w 0.15 $x $row_y $flip
}
ptap [expr {-$core_half - 1.2}] [expr {$core_half + 1.2}] $y_rail_bottom

foreach name {clearpd setpd outp clk1p clk2p} {
    to_line [pin $name s 1] $y_rail_mid
}
foreach name {clearnd clearnf setnd setnf outn clk1n clk2n} {
    to_line [pin $name s -1] $y_rail_bottom
}
foreach {upper lower} {clearpd clearpf setpd setpf} {
    set ends [lsort -real [list [strip_x $upper d] [strip_x $lower s]]]
    line1 [lindex $::device($upper) 4] [expr {[lindex $ends 0] - 0.115}] [expr {[lindex $ends 1] + 0.115}]
}
foreach {upper lower} {clearpd clearnd clearpf clearnf setpd setnd setpf setnf outp outn clk1p clk1n clk2p clk2n} {
    join_pins [gate $upper -1 s] [gate $lower 1 s]
}
foreach {upper lower} {clearpf clearnf setpf setnf outp outn clk1p clk1n clk2p clk2n} {
    join_pins [pin $upper d -1] [pin $lower d 1]
}

# opb and onb come down from the buffers to one height, each on its own half
foreach {drop gate} [list $opb_pin clearpd $onb_pin setpd] {
    set x [lindex $drop 0]
    join_pins $drop [list $x $y_sides]
    via2 $x $y_sides
    via2 [strip_x $gate s] $y_sides
}
track $y_sides -10.125 -8.055
track $y_sides 8.055 [expr {10.125 + $onb_trim}]

# Each drop has an open-ended twin at the mirror image of its partner's drop, so the buffer
# gate runs of op and on have opb or onb on both sides alike.
foreach {drop twin_x} [list $opb_pin [expr {-[lindex $onb_pin 0]}] $onb_pin [expr {-[lindex $opb_pin 0]}]] {
    vertical $twin_x $drop_top $y_sides
    via2 $twin_x $y_sides
}

# q and qb
to_track [pin clearnd d 1] $y_q
foreach x [list [strip_x clearpf d] [strip_x setpf s]] {via2 $x $y_q}
track $y_q -7.945 7.285
to_track [pin setnd d 1] $y_qb
foreach x [list [strip_x clearpf s] [strip_x outp s] [strip_x setpf d]] {via2 $x $y_qb}
track $y_qb -7.285 7.945

# clock buffer: the tail gate's run carries clki on down to the second stage's drains
join_pins $tail_gate [pin clk2p d 1]
foreach x [list [strip_x clk1p d] [strip_x clk2p s]] {via2 $x $y_clkb}
track $y_clkb -2.945 -1.675
set clk_x -4.5
set cmp_x 5.0
via2 [strip_x clk1p s] $y_clk
track $y_clk [expr {$clk_x - 0.165}] -3.055
to_track [list $clk_x $y_edge] $y_clk
via2 [strip_x outp d] $y_clkb
track $y_clkb 3.555 [expr {$cmp_x + 0.165}]
to_track [list $cmp_x $y_edge] $y_clkb

# wells of the core
rect nwell [expr {-$core_half - 2.0}] -18.2 [expr {$core_half + 2.0}] -12.0

# TRIM BLOCKS
# The bank on inp fills the left block and its copy on inn the right one, the mirror image.
# Each unit is one instance of the kit's 2 x 2 um MIM from the generator. Columns count
# outwards from the axis and pair up as in the array: contacts face contacts 0.4 um apart and
# plates face plates 1.14 um apart, which is capm.11's 1.34 um from a MIM to other met3. Both
# end columns have their contacts on the block's edge, so the core's met3 and the far plate
# lines keep clear of the plates.
# Rows count upwards. The MSB takes a checkerboard, and the other bits take cells in pairs
# placed by a half turn about the block's centre. Bit 0 and the empty cell share the
# central pair.
set unit_half_w 1.93
set contact_offset 1.67
set plate_offset 0.73
set plate_half 0.805
set block_inner 12.5
set row_pitch 3.54
set y_row_top -2.0                 ;# top plates 1.43 um under the met3 of the top plate drop
set y_spine_bus 0.6
set block_bits {
    {3 4 2 4 1 4 3 4}
    {4 3 4 0 4 3 4 2}
    {2 4 3 4 {} 4 3 4}
    {4 3 4 1 4 2 4 3}
}
set rows [llength $block_bits]
set columns [llength [lindex $block_bits 0]]

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 seed w 2 l 2
set unit_cell [instance list celldef seed]
set generated(mim/2/2) $unit_cell  ;# written with the transistors
select cell seed
delete

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# column centres from the axis, and the side each column's contact faces (1 outwards)
set centre [expr {$block_inner + $unit_half_w}]
for {set column 0} {$column < $columns} {incr column} {
    lappend column_centre $centre
    lappend column_facing [expr {$column % 2 ? 1 : -1}]
    set gap [expr {$column % 2 ? 0.4 : 1.14}]
    set centre [expr {$centre + 2 * $unit_half_w + $gap}]
}
set block_outer [expr {[lindex $column_centre end] + $unit_half_w}]
proc row_y {row} {
    expr {$::y_row_top - ($::rows - 1 - $row) * $::row_pitch}
}

# Far plate tracks: met2 under each row's plates, one for each bit of the row, highest bit
# on top. The plates shield them from the top plate fingers above.
for {set row 0} {$row < $rows} {incr row} {
    set present [lsort -integer -decreasing -unique [lsearch -all -inline -not [lindex $block_bits $row] {}]]
    set offset [expr {([llength $present] - 1) * 0.25}]
    foreach bit $present {
        set track_y($row,$bit) [expr {[row_y $row] + $offset}]
        set offset [expr {$offset - 0.5}]
    }
}

# Far plate lines: met3 outside the outer column, bit 4 nearest, each from its far plate bus
# up to its last track. Lower buses take the outer lines, so no bus crosses a line.
set y_far_bus(4) -21.0
set y_far_bus(3) -21.7
set y_far_bus(2) -22.4
set y_far_bus(1) -23.1
set y_far_bus(0) -23.8
foreach bit {4 3 2 1 0} {
    set line_offset($bit) [expr {$block_outer + 0.57 + (4 - $bit) * 0.74}]
}
set trim_outer [expr {$line_offset(0) + 0.17}]

foreach side {-1 1} {
    # units, far plate vias and top plate fingers
    for {set column 0} {$column < $columns} {incr column} {
        set unit_x [expr {$side * [lindex $column_centre $column]}]
        set facing [expr {$side * [lindex $column_facing $column]}]
        set contact_x [expr {$unit_x + $facing * $contact_offset}]
        set finger_x [expr {$unit_x - $facing * $plate_offset}]
        for {set row 0} {$row < $rows} {incr row} {
            set bit [lindex $block_bits $row $column]
            if {$bit eq {}} continue
            box values 0 0 0 0
            getcell $unit_cell [expr {$facing < 0 ? "h" : "0"}] child 0 0 parent [um $unit_x] [um [row_y $row]]
            via2 $contact_x $track_y($row,$bit)
            lappend reach($side,$row,$bit) $contact_x
        }
        rect m4 [expr {$finger_x - $plate_half}] [expr {[row_y 0] - $plate_half}] \
            [expr {$finger_x + $plate_half}] [expr {$y_spine_bus + 0.25}]
        if {$column == $columns - 1} {set finger_end [expr {$finger_x + $side * $plate_half}]}
    }

    # tracks from the line of their bit to their innermost unit
    foreach key [array names reach $side,*] {
        lassign [split $key ,] key_side row bit
        set line_x [expr {$side * $line_offset($bit)}]
        set inner [lindex [lsort -real -increasing [lmap x $reach($key) {expr {abs($x)}}]] 0]
        set inner_x [expr {$side * ($inner - 0.14)}]
        rect m2 $inner_x [expr {$track_y($row,$bit) - 0.14}] [expr {$line_x + $side * 0.14}] [expr {$track_y($row,$bit) + 0.14}]
        via2 $line_x $track_y($row,$bit)
        lappend line_rows($side,$bit) $track_y($row,$bit)
    }
    foreach bit {0 1 2 3 4} {
        set line_x [expr {$side * $line_offset($bit)}]
        set line_top [expr {[tcl::mathfunc::max {*}$line_rows($side,$bit)] + 0.165}]
        rect m3 [expr {$line_x - 0.17}] [expr {$y_far_bus($bit) - 0.17}] [expr {$line_x + 0.17}] $line_top
        lappend drops($side,$bit) $line_x
    }

    # Top plates: the fingers meet a met4 bus over the block, which drops to met2 at the
    # block's inner corner and runs on to the core's input wire.
    set drop_x [expr {$side * ($block_inner + 0.3)}]
    rect m4 [expr {$drop_x - $side * 0.165}] [expr {$y_spine_bus - 0.25}] $finger_end [expr {$y_spine_bus + 0.25}]
    via3 $drop_x $y_spine_bus
    via2 $drop_x $y_spine_bus
    rect m3 $drop_x [expr {$y_spine_bus - 0.165}] [expr {$drop_x + $side * 0.8}] [expr {$y_spine_bus + 0.165}]
    rect m2 [expr {$side * $input_x}] [expr {$y_spine_bus - 0.15}] [expr {$drop_x + $side * 0.14}] [expr {$y_spine_bus + 0.15}]
}

# TRIM DRIVERS
# Each bank bit has three inverters below its far plate bus: input, buffer and driver, each
# PMOS above its NMOS. The drivers' PMOS sit in n-wells of their own tied to vref, 1.39 um
# from the vdda wells of the buffers. The copy holds only the driver inverter of each bit,
# mirrored, with its gates tied.
set y_prail -24.6
set y_prow -25.8
set y_tbar -27.0
set y_tbuf -27.7
set y_tin -28.4
set y_nrow -29.6
set y_nrail -30.7
set y_vdda_line -24.6
set y_vref_line -32.0
set driver_x {-45.0 -38.0 -31.0 -24.0 -17.0}

foreach bit {0 1 2 3 4} {
    set x [lindex $driver_x $bit]
    set held [expr {-$x - 0.44}]
    foreach {name place} [list tin [expr {$x - 3.8}] tbuf [expr {$x - 2.7}] tdrv $x heldtdrv $held] {
        device ${name}${bit}p pfet 0.42 0.15 $place $y_prow
        device ${name}${bit}n nfet 0.42 0.15 $place $y_nrow
        join_pins [gate ${name}${bit}p -1 s] [gate ${name}${bit}n 1 s]
        set output(${name}${bit}) [pin ${name}${bit}p d -1]
        join_pins [pin ${name}${bit}n d 1] $output(${name}${bit})
        to_line [pin ${name}${bit}p s 1] $y_prail
        to_line [pin ${name}${bit}n s -1] $y_nrail
    }

    # well and tap segments: vdda over the input and buffer, vref over each driver
    ntap [expr {$x - 4.3}] [expr {$x - 2.2}] $y_prail
    rect nwell [expr {$x - 4.48}] -26.6 [expr {$x - 2.02}] -24.2
    stack [expr {$x - 2.4}] $y_vdda_line
    foreach place [list $x $held] {
        ntap [expr {$place - 0.55}] [expr {$place + 1.0}] $y_prail
        rect nwell [expr {$place - 0.73}] -26.6 [expr {$place + 1.2}] -24.2
        to_track [list [expr {$place + 0.8}] $y_prail] $y_vref_line
        via1 [expr {$place + 0.8}] $y_prail
    }

    # input, buffer and driver outputs
    via2 [strip_x tin${bit}p d] $y_tbar
    via2 [strip_x tbuf${bit}p s] $y_tbar
    track $y_tbar [expr {[strip_x tin${bit}p d] - 0.165}] [expr {[strip_x tbuf${bit}p s] + 0.165}]
    via2 [strip_x tbuf${bit}p d] $y_tbuf
    via2 [strip_x tdrv${bit}p s] $y_tbuf
    track $y_tbuf [expr {[strip_x tbuf${bit}p d] - 0.165}] [expr {[strip_x tdrv${bit}p s] + 0.165}]
    foreach {name side} [list tdrv -1 heldtdrv 1] {
        lassign $output(${name}${bit}) drain drain_y
        vertical $drain $drain_y $y_far_bus($bit)
        via2 $drain $y_far_bus($bit)
        lappend drops($side,$bit) $drain
    }

    # trim input from the bottom edge
    set port_x [expr {$x - 4.5}]
    via2 [strip_x tin${bit}p s] $y_tin
    track $y_tin [expr {$port_x - 0.165}] [expr {[strip_x tin${bit}p s] + 0.165}]
    to_track [list $port_x $y_edge] $y_tin
    set trim_port($bit) $port_x

    # copy gates: bits 0 to 3 held low, bit 4 high
    set tie_x [expr {$held - 1.0}]
    via2 [strip_x heldtdrv${bit}p s] $y_tbuf
    track $y_tbuf [expr {$tie_x - 0.165}] [expr {[strip_x heldtdrv${bit}p s] + 0.165}]
    if {$bit == 4} {
        to_track [list $tie_x $y_vdda_line] $y_tbuf
        via2 $tie_x $y_vdda_line
    } else {
        to_line [list $tie_x $y_tbuf] $y_nrail
        via2 $tie_x $y_tbuf
    }
}

# far plate buses, each over the span of its drops
foreach side {-1 1} {
    foreach bit {0 1 2 3 4} {
        set span [lsort -real $drops($side,$bit)]
        track $y_far_bus($bit) [expr {[lindex $span 0] - 0.2}] [expr {[lindex $span end] + 0.2}]
    }
}

# SUPPLIES
set outer [expr {-$trim_outer}]
ptap $outer [expr {-$outer}] $y_nrail
track $y_vref_line $outer [expr {-$outer}]
track $y_vdda_line [expr {[lindex $driver_x 0] - 2.565}] 46.0

# vss rails joined at both sides of the core, vdda from the core's rail to the drivers' line.
# Both runs keep well clear of the outer columns of the core, whose pins are not mirror images.
foreach side {-1 1} {
    set x [expr {$side * ($core_half + 1.0)}]
    vertical $x $y_nrail $y_rail_top
    foreach y [list $y_rail_top $y_rail_bottom $y_nrail] {via1 $x $y}
    set x [expr {$side * ($core_half + 1.6)}]
    vertical $x $y_vdda_line $y_rail_mid
    via1 $x $y_rail_mid
    via2 $x $y_vdda_line
}

# PORTS
# in the schematic's order, each on the end of its wire
set index 0
proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make [incr ::index]
}
port_label inp metal2 -$input_x [expr {$y_top - 0.1}]
port_label inn metal2 $input_x [expr {$y_top - 0.1}]
port_label clk metal2 $clk_x [expr {$y_edge + 0.1}]
foreach bit {0 1 2 3 4} {
    port_label t$bit metal2 $trim_port($bit) [expr {$y_edge + 0.1}]
}
port_label cmp metal2 $cmp_x [expr {$y_edge + 0.1}]
port_label vdda metal1 0 $y_rail_mid
port_label vref metal3 0 $y_vref_line
port_label vss metal1 0 $y_nrail

# internal nets named for the extraction
foreach {name layer x y} [list op metal3 5.0 $y_pair on metal1 5.0 $y_pair xp metal3 -8.0 $y_xp \
        xn metal3 8.0 $y_xn opb metal3 -9.0 $y_sides onb metal3 9.0 $y_sides q metal3 0 $y_q \
        qb metal3 0 $y_qb clki metal3 3.0 $y_clki tail metal3 -3.0 $y_tail] {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# WRITE
select top cell
set written {}
foreach {size cell} [array get generated] {lappend written $cell}
writeall force {*}[lsort $written] piert_comparator
gds write piert_comparator
quit -noprompt
