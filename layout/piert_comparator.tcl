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
# that size is an instance of it.
proc generated_cell {kind w l} {
    set size $kind/$w/$l
    if {![info exists ::generated($size)]} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 seed w $w l $l nf 1 guard 0
        set ::generated($size) [instance list celldef seed]
        select cell seed
        delete
    }
    return $::generated($size)
}

# An upright device is centred on (x, y). Source is the left strip and drain the right, or the
# other way round for a device wired as its neighbour's mirror image (flip 1).
proc device {name kind w l x y {flip 0}} {
    set cell [generated_cell $kind $w $l]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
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

# TURNED DEVICES
# The core's devices are turned by 90 degrees: gate poly horizontal, source and drain strips
# above and below it, gate pads left and right. A mirror image about the axis then keeps each
# device's source on the same side of its drain, so partners stay in one orientation.
proc turned {name kind w l x y} {
    set cell [generated_cell $kind $w $l]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent [um $x] [um $y]
    set ::turned($name) [list $kind $w $l $x $y]

    # short pads widened outwards to met1's minimum area
    if {$l < 0.4} {
        foreach side {-1 1} {
            set inner [expr {[pad_x $name $side] - $side * 0.115}]
            rect m1 $inner [expr {$y - 0.145}] [expr {$inner + $side * 0.29}] [expr {$y + 0.145}]
        }
    }
}
proc pad_x {name side} {
    lassign $::turned($name) kind w l x
    expr {$x + $side * ($w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275))}
}
proc strip_y {name side} {
    lassign $::turned($name) kind w l x y
    expr {$y + $side * ($l / 2.0 + 0.145)}
}

# via1 on the strip above (1) or below (-1) the gate, at x or over the device's centre
proc contact {name side {at {}}} {
    lassign $::turned($name) kind w l x
    if {$at ne {}} {set x $at}
    set y [strip_y $name $side]
    via1 $x $y x
    list $x $y
}

# via1 on the gate pad left (-1) or right (1) of the device, carried out on met1 to x when given
proc pad {name side {at {}}} {
    lassign $::turned($name) kind w l x y
    set pad_x [pad_x $name $side]
    if {$at eq {}} {
        set at $pad_x
    } else {
        rect m1 $pad_x [expr {$y - 0.13}] $at [expr {$y + 0.13}]
    }
    via1 $at $y
    list $at $y
}

# a strip joined on met1 to a rail or line at rail_y
proc strap {name side rail_y} {
    lassign $::turned($name) kind w l x
    rect m1 [expr {$x - $w / 2.0}] [strip_y $name $side] [expr {$x + $w / 2.0}] $rail_y
}

# PAIR CHANNELS
# Two nets that cross the axis run at one height, one over the other: the first on met3 left
# of the axis and on met4 right of it, the second the other way round, so each carries the
# same wire on each layer. Each net's met3 half runs to the far end of its own side and its
# met4 half lies over the partner's met3. At the axis the first bridges on met3 above the run
# and the second on met3 below it.
set bridge_x 0.6
set bridge_rise 0.7
set landing_offset 0.75
set pair_half 0.19
proc horizontal {layer y x1 x2} {
    rect $layer $x1 [expr {$y - $::pair_half}] $x2 [expr {$y + $::pair_half}]
}
# carried past both ends by half a width, so that corners are square
proc upright {layer x y1 y2} {
    set ends [lsort -real [list $y1 $y2]]
    rect $layer [expr {$x - $::pair_half}] [expr {[lindex $ends 0] - $::pair_half}] \
        [expr {$x + $::pair_half}] [expr {[lindex $ends 1] + $::pair_half}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc pair_channel {y reach first_reach second_reach} {
    set a $::bridge_x
    set edge [expr {$a + $::pair_half}]
    set rise $::bridge_rise
    horizontal m3 $y [expr {-$reach}] [expr {-$a}]
    horizontal m3 $y $a $reach
    horizontal m4 $y $a $first_reach
    horizontal m4 $y [expr {-$second_reach}] [expr {-$a}]

    # first net over the axis
    upright m3 [expr {-$a}] $y [expr {$y + $rise}]
    horizontal m3 [expr {$y + $rise}] [expr {-$edge}] $edge
    via3 $a [expr {$y + $rise}]
    upright m4 $a $y [expr {$y + $rise}]

    # second net under it
    upright m4 [expr {-$a}] $y [expr {$y - $rise}]
    via3 [expr {-$a}] [expr {$y - $rise}]
    horizontal m3 [expr {$y - $rise}] [expr {-$edge}] $edge
    upright m3 $a [expr {$y - $rise}] $y
}

# a met2 run from from_y to a channel's met3 half at y
proc onto3 {x y from_y} {
    vertical $x $from_y $y
    via2 $x $y
}
# A met4 half is reached through a met4 stub to a landing clear of the met3 half below it,
# above the channel (dir 1) or below it (-1); the met2 run from from_y is left out when empty.
proc onto4 {x y from_y dir} {
    set landing [expr {$y + $dir * $::landing_offset}]
    upright m4 $x $y $landing
    rect m3 [expr {$x - 0.25}] [expr {$landing - 0.25}] [expr {$x + 0.25}] [expr {$landing + 0.25}]
    via3 $x $landing
    via2 $x $landing
    if {$from_y ne {}} {vertical $x $from_y $landing}
}

# STRONGARM CORE
# From the top: the input channel, the xp and xn channel, the input quad over its tail plate,
# the NMOS row with the tail device on the axis, the op and on channel over the vss rail, and
# the PMOS row. The left half is drawn for side -1 and its mirror image for side 1, and single
# devices sit on the axis.
set y_top 1.0
set input_x 4.8
set core_half 10.0
set y_edge -32.4

# rows
set y_in -0.2
set y_x [expr {$y_in - 3.4}]   ;# far enough below that the two channels' bridges barely couple
set y_quad [expr {$y_x - 2.0}]
set y_plate_top [expr {$y_quad - 0.64}]
set y_plate_bottom [expr {$y_quad - 1.33}]
set y_tail [expr {$y_quad - 3.47}]
set y_int [expr {$y_quad - 3.6}]
set y_jumper [expr {$y_quad - 2.6}]
set y_latch [expr {$y_quad - 5.2}]
set y_rail_top [expr {$y_quad - 6.3}]
set y_pair $y_rail_top
set y_prow [expr {$y_quad - 7.5}]
set y_rail_mid [expr {$y_quad - 8.45}]

# columns, distances from the axis
set quad_pitch 3.4
set reset_x_column 1.9             ;# under the inner pad of the integration device
set int_column 3.175
set reset_o_column 4.45
set latch_column 6.8               ;# under the gap between the outer input half and its dummy
set buffer_column 9.6
set clki_x 0.5

# input quad, ABBA between dummies
foreach {name position} {dummyl -2.5 inp1 -1.5 inn1 -0.5 inn2 0.5 inp2 1.5 dummyr 2.5} {
    turned $name nfet 2 1 [expr {$position * $quad_pitch}] $y_quad
}

# inputs from the cell's top edge, inp to the inner pads of its halves and inn to the outer ones
pair_channel $y_in [expr {$input_x + 0.2}] [expr {[pad_x inp2 -1] + 0.15}] [expr {-[pad_x inn1 -1] + 0.15}]
onto3 -$input_x $y_in $y_top
onto3 $input_x $y_in $y_top
onto3 [lindex [pad inp1 1] 0] $y_in $y_quad
onto4 [lindex [pad inp2 -1] 0] $y_in $y_quad -1
onto3 [lindex [pad inn2 1] 0] $y_in $y_quad
onto4 [lindex [pad inn1 -1] 0] $y_in $y_quad -1

# Drains run up to the x channel from the inner end of each outer half and the outer end of
# each inner half. Both met4 halves reach out to the outer halves' drops, so the channel is its
# own mirror image with xp and xn exchanged; cut back to the inner drop, the xn half left xp
# about 0.13 fF heavier. xp and xn leave the channel beside the dummies.
lassign $::turned(inp2) kind w l outer_x
lassign $::turned(inn2) kind w l inner_x
set drain_a [expr {$outer_x - $w / 2.0 + 0.15}]
set drain_b [expr {$inner_x + $w / 2.0 - 0.15}]
pair_channel $y_x [expr {$latch_column + 0.2}] [expr {$drain_a + 0.15}] [expr {$drain_a + 0.15}]
onto3 -$drain_a $y_x [lindex [contact inp1 1 -$drain_a] 1]
onto4 $drain_a $y_x [lindex [contact inp2 1 $drain_a] 1] -1
onto3 $drain_b $y_x [lindex [contact inn2 1 $drain_b] 1]
onto4 -$drain_b $y_x [lindex [contact inn1 1 -$drain_b] 1] -1

# Sources sit on one met1 plate, which the tail device's drain strip reaches from below. It
# runs under every gate pad of the four halves, so that each pad sees the same plate.
set plate_x [expr {[pad_x inp2 1] + 0.225}]
rect m1 -$plate_x $y_plate_bottom $plate_x $y_plate_top

# dummies: strips and pads ringed on met1, down to the vss rail
foreach name {dummyl dummyr} {
    lassign $::turned($name) kind w l x
    foreach side {-1 1} {
        set pad_x [pad_x $name $side]
        set strip_y [strip_y $name $side]
        rect m1 [expr {$pad_x - 0.115}] [expr {$y_quad - 0.76}] [expr {$pad_x + 0.115}] [expr {$y_quad + 0.76}]
        rect m1 [expr {$x - 1.39}] [expr {$strip_y - 0.115}] [expr {$x + 1.39}] [expr {$strip_y + 0.115}]
    }
    to_line [contact $name -1] $y_rail_top
}

# NMOS row: tail on the axis, then integration devices, latch NMOS and op buffers outwards
turned tail nfet 0.42 4 0 $y_tail
strap tail -1 $y_rail_top
foreach {side int latchn bufn} {-1 intp latchnp bufpn 1 intn latchnn bufnn} {
    turned $int nfet 2 3 [expr {$side * $int_column}] $y_int
    turned $latchn nfet 1 0.3 [expr {$side * $latch_column}] $y_latch
    turned $bufn nfet 0.42 0.15 [expr {$side * $buffer_column}] $y_latch
    strap $int -1 $y_rail_top
    strap $bufn -1 $y_rail_top
    join_pins [contact $int 1] [contact $int -1]
}
ptap [expr {-$core_half - 1.2}] [expr {$core_half + 1.2}] $y_rail_top

# PMOS row: tail precharge on the axis, then resets, latch PMOS and buffers
turned tailpre pfet 0.42 0.15 0 $y_prow
strap tailpre -1 $y_rail_mid
foreach {side resetx reseto latchp bufp} {-1 resetxp resetop latchpp bufpp 1 resetxn reseton latchpn bufnp} {
    turned $resetx pfet 0.42 0.15 [expr {$side * $reset_x_column}] $y_prow
    turned $reseto pfet 0.42 0.15 [expr {$side * $reset_o_column}] $y_prow
    turned $latchp pfet 1 0.3 [expr {$side * $latch_column}] $y_prow
    turned $bufp pfet 0.42 0.15 [expr {$side * $buffer_column}] $y_prow
    foreach name [list $resetx $reseto $latchp $bufp] {strap $name -1 $y_rail_mid}
}
ntap [expr {-$core_half - 1.8}] [expr {$core_half + 1.8}] $y_rail_mid

# xp and xn from the channel to the latch NMOS sources, across both integration pads on a
# met1 line, and on down to the reset drains
foreach {side int latchn resetx} {-1 intp latchnp resetxp 1 intn latchnn resetxn} {
    set x [expr {$side * $latch_column}]
    via2 $x $y_x
    join_pins [list $x $y_x] [contact $latchn 1]
    via1 $x $y_jumper
    set inner [pad_x $int [expr {-$side}]]
    line1 $y_jumper $x $inner
    via1 $inner $y_jumper
    join_pins [list $inner $y_jumper] [contact $resetx 1]
}

# tail from the precharge drain up to the plate, and clki down both sides of it from the
# tail gate through the precharge gate to the clock driver
join_pins [contact tailpre 1] [contact tail 1]
foreach side {-1 1} {
    set x [expr {$side * $clki_x}]
    via1 $x $y_latch
    via1 $x $y_prow
}

# reset gates strung on met1 from the precharge gate outwards
foreach {side resetx reseto} {-1 resetxp resetop 1 resetxn reseton} {
    line1 $y_prow [pad_x tailpre $side] [pad_x $resetx [expr {-$side}]]
    line1 $y_prow [pad_x $resetx $side] [pad_x $reseto [expr {-$side}]]
}

# CROSS-COUPLING
# op runs left of the axis on met3 from the op buffer's gate past its latch drains and reset
# drain, and right of it on met4 to the gates of the other latch pair; on is its mirror image.
set gate_column [pad_x latchpn -1]   ;# the PMOS pad, which the NMOS pad reaches
pair_channel $y_pair 9.3 [expr {$gate_column + 0.15}] [expr {$gate_column + 0.15}]
foreach {side latchn latchp reseto bufn bufp} {-1 latchnp latchpp resetop bufpn bufpp 1 latchnn latchpn reseton bufnn bufnp} {
    set inward [expr {-$side}]

    # drains
    join_pins [contact $latchn -1] [contact $latchp 1]
    via2 [expr {$side * $latch_column}] $y_pair
    onto3 [expr {$side * $reset_o_column}] $y_pair [lindex [contact $reseto 1] 1]

    # gates of this pair, from the other net's met4 half
    set x [expr {$side * $gate_column}]
    join_pins [pad $latchn $inward $x] [pad $latchp $inward $x]
    onto4 $x $y_pair {} -1

    # buffer gates
    set x [pad_x $bufn $inward]
    join_pins [pad $bufn $inward] [pad $bufp $inward $x]
    via2 $x $y_pair
}

# SR LATCH, OUTPUT AND CLOCK BUFFERS
# Each PMOS sits above its NMOS. The clear half is drawn left of the axis and the set half is
# its mirror image. The clki driver sits on the axis, with the first clock inverter to its left
# and the output buffer in the mirror position to its right.
set y_srp [expr {$y_rail_mid - 0.85}]
set y_srn [expr {$y_srp - 1.3}]
set y_rail_bottom [expr {$y_srn - 0.9}]
set y_q [expr {$y_rail_bottom - 1.7}]
set y_clk [expr {$y_q - 1.4}]
set inverter_column 2.9
set feedback_column 6.6
set input_column 8.86              ;# PMOS gate pad under the buffer column
set clk_x -4.5
set cmp_x 5.0

turned clk2p pfet 2 0.15 0 $y_srp
turned clk2n nfet 1 0.15 0 $y_srn
foreach {name x} [list clk1 -$inverter_column out $inverter_column] {
    turned ${name}p pfet 0.84 0.15 $x $y_srp
    turned ${name}n nfet 0.42 0.15 $x $y_srn
}
foreach {side pd pf nd nf} {-1 clearpd clearpf clearnd clearnf 1 setpd setpf setnd setnf} {
    turned $pd pfet 0.84 0.15 [expr {$side * $input_column}] $y_srp
    turned $pf pfet 0.84 0.15 [expr {$side * $feedback_column}] $y_srp
    turned $nd nfet 0.42 0.15 [expr {$side * $input_column}] $y_srn
    turned $nf nfet 0.42 0.15 [expr {$side * $feedback_column}] $y_srn
    strap $pd 1 $y_rail_mid
    strap $nd -1 $y_rail_bottom
    strap $nf -1 $y_rail_bottom
}
foreach name {clk2p clk1p outp} {strap $name 1 $y_rail_mid}
foreach name {clk2n clk1n outn} {strap $name -1 $y_rail_bottom}
ptap [expr {-$core_half - 1.2}] [expr {$core_half + 1.2}] $y_rail_bottom

# one n-well over both PMOS rows
rect nwell [expr {-$core_half - 2.0}] [expr {$y_srp - 0.565}] [expr {$core_half + 2.0}] [expr {$y_rail_top - 0.55}]

# drains of each inverter joined on met1 between its rows
foreach name {clk2 clk1 out} {
    lassign $::turned(${name}p) kind w l x
    rect m1 [expr {$x - 0.15}] [strip_y ${name}p -1] [expr {$x + 0.15}] [strip_y ${name}n 1]
}

# Series PMOS of each half are joined drain to source by a met1 bridge below their pads, and
# the NMOS drains by one above theirs.
foreach {side pd pf nd nf bufn bufp} {-1 clearpd clearpf clearnd clearnf bufpn bufpp 1 setpd setpf setnd setnf bufnn bufnp} {
    set outer [expr {$side * $input_column}]
    set inner [expr {$side * $feedback_column}]
    rect m1 $outer [expr {$y_srp - 0.56}] $inner [expr {$y_srp - 0.29}]
    rect m1 $outer [expr {$y_srn + 0.29}] $inner [expr {$y_srn + 0.56}]

    # opb or onb down from the buffer drains to the outer gates
    join_pins [contact $bufn 1] [pad $nd $side [expr {$side * $buffer_column}]]
    contact $bufp 1
    pad $pd $side

    # q or qb from the feedback drain down to the channel
    join_pins [contact $pf 1] [list $inner $y_q]
    via1 $inner [expr {$y_srn + 0.425}]
    via2 $inner $y_q

    # the other output up from its met4 half to the inner gates
    set x [pad_x $pf [expr {-$side}]]
    join_pins [pad $pf [expr {-$side}]] [pad $nf [expr {-$side}] $x]
    onto4 $x $y_q $y_srn 1
}
set gate_reach [expr {[pad_x setpf -1] + 0.15}]
pair_channel $y_q [expr {$feedback_column + 0.2}] $gate_reach $gate_reach

# clki from the driver up both sides of the axis
foreach side {-1 1} {
    set x [expr {$side * $clki_x}]
    via1 $x [strip_y clk2p -1] x
    vertical $x $y_latch [strip_y clk2p -1]
}

# clkb on met1 from the first inverter's drains to the driver's left gate pads
set y_middle [expr {($y_srp + $y_srn) / 2.0}]
set clkb_x [pad_x clk2p -1]
line1 $y_middle -$inverter_column $clkb_x
rect m1 [expr {$clkb_x - 0.115}] $y_srn [expr {$clkb_x + 0.115}] $y_srp
line1 $y_srn $clkb_x [pad_x clk2n -1]

# clk and cmp: each inverter's inner gate pads on one met2 run, and the ports from the bottom edge
set clk_pad [pad_x clk1p 1]
join_pins [pad clk1p 1] [pad clk1n 1 $clk_pad]
vertical $clk_pad $y_srn $y_clk
via2 $clk_pad $y_clk
track $y_clk [expr {$clk_x - 0.165}] [expr {$clk_pad + 0.165}]
to_track [list $clk_x $y_edge] $y_clk

set out_pad [pad_x outp -1]
join_pins [pad outp -1] [pad outn -1 $out_pad]
onto3 $out_pad $y_q $y_srn
via1 $inverter_column $y_middle
vertical $inverter_column $y_middle $y_clk
via2 $inverter_column $y_clk
track $y_clk [expr {$inverter_column - 0.165}] [expr {$cmp_x + 0.165}]
to_track [list $cmp_x $y_edge] $y_clk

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
# Both runs keep well clear of the core's outer columns.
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
foreach {name layer x y} [list op metal3 -3.0 $y_pair on metal3 3.0 $y_pair xp metal3 -3.0 $y_x \
        xn metal3 3.0 $y_x opb metal2 -9.6 $y_srp onb metal2 9.6 $y_srp q metal3 -3.0 $y_q \
        qb metal3 3.0 $y_q clki metal2 $clki_x $y_rail_mid tail metal1 3.4 [expr {$y_quad - 1.0}]] {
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
