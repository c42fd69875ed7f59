# -----------------------------------------------------------------------------
# dco_core.tcl    leaf cells of the DCO core in Magic
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# Every coordinate below is in microns.
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

# The kit's device cell, drawn once for each set of parameters. Guard rings
# are left out, so every cell draws its own taps.
proc device {type args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type guard 0 {*}$args]
}

# The device's own origin is placed at (x, y).
proc place {cell x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# A transistor with its channel centred on (x, y). The kit centres its
# cell on the bounding box, so gate contacts on one side only would move
# the channel, and the channel is looked up instead. Returns the bounding
# boxes, as placed, of its channels, of all its gate contacts and of
# those above and below the channel.
proc mos {type x y args} {
    set cell [device $type {*}$args]
    set parent [cellname list self]
    load $cell
    set unit [cif scale out]
    box values -1000um -1000um 1000um 1000um
    select area [expr {[string match nfet* $type] ? "nmos" : "pmos"}]
    set boxes [list [select bbox]]
    select clear
    set middle [expr {([lindex $boxes 0 1] + [lindex $boxes 0 3]) * $unit / 2}]
    foreach {y0 y1} [list -1000 1000 $middle 1000 -1000 $middle] {
        box values -1000um ${y0}um 1000um ${y1}um
        select area pc
        lappend boxes [select bbox]
        select clear
    }
    load $parent
    lassign [lindex $boxes 0] x0 y0 x1 y1
    set dx [expr {$x - ($x0 + $x1) * $unit / 2}]
    set dy [expr {$y - ($y0 + $y1) * $unit / 2}]
    place $cell $dx $dy
    set placed {}
    foreach bounds $boxes {
        lassign $bounds x0 y0 x1 y1
        lappend placed [list [expr {$x0 * $unit + $dx}] [expr {$y0 * $unit + $dy}] \
                             [expr {$x1 * $unit + $dx}] [expr {$y1 * $unit + $dy}]]
    }
    return $placed
}

proc via1 {x y} {
    rect m1  [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2  [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect v1  [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2  [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3  [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect v2  [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3  [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4  [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect v3  [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# Tap strip with its metal1 rail, 0.41 high from y, of p diffusion to the
# substrate or of n diffusion to a well that the caller draws. Local
# interconnect and metal1 run to both ends, so abutted strips join.
proc tap {diffusion contact x0 x1 y} {
    rect $diffusion $x0 $y $x1 [expr {$y + 0.41}]
    rect $contact   [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
    rect li         $x0 [expr {$y + 0.12}] $x1 [expr {$y + 0.29}]
    rect mcon       [expr {$x0 + 0.20}] [expr {$y + 0.12}] [expr {$x1 - 0.20}] [expr {$y + 0.29}]
    rect m1         $x0 [expr {$y + 0.06}] $x1 [expr {$y + 0.35}]
}

proc ptap {x0 x1 y} { tap psd psc $x0 $x1 $y }
proc ntap {x0 x1 y} { tap nsd nsc $x0 $x1 $y }

# Port label on metal already drawn
proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc begin {cell} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
}

# -----------------------------------------------------------------------------
# tap_buffer
# -----------------------------------------------------------------------------

# Tail source M3 at the bottom on the VSS tap, the pair M1 and M2 above it
# with their tails joined between them, and the loads R1 and R2 on top.

begin tap_buffer
set axis 3.8

ptap 0 7.6 0

# Tail source, five fingers
mos nfet_01v8 $axis 2.0 w 2 l 1 nf 5 topc 1 botc 0
foreach i {0 2 4} {
    set x [expr {$axis + ($i - 2.5) * 1.29}]
    rect m1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] 1.0
}
foreach i {1 3 5} {
    via1 [expr {$axis + ($i - 2.5) * 1.29}] 2.0
}
rect m2 [expr {$axis - 2.1}] 1.84 [expr {$axis + 3.39}] 2.16
rect m1 [expr {$axis - 3.06}] 3.16 [expr {$axis + 3.06}] 3.39
pin vbn m1 [expr {$axis - 3.06}] 3.16 [expr {$axis + 3.06}] 3.39

# Input pair
set pair_y 5.6
mos nfet_01v8 [expr {$axis - 0.55}] $pair_y w 2.5 l 0.15 topc 0 botc 1
mos nfet_01v8 [expr {$axis + 0.55}] $pair_y w 2.5 l 0.15 topc 0 botc 1
rect m1 [expr {$axis - 0.445}] [expr {$pair_y - 1.25}] [expr {$axis + 0.445}] [expr {$pair_y + 1.25}]
via1 $axis $pair_y
rect m2 [expr {$axis - 0.16}] 1.84 [expr {$axis + 0.16}] $pair_y
rect m1 [expr {$axis - 1.4}] [expr {$pair_y - 1.64}] [expr {$axis - 0.405}] [expr {$pair_y - 1.41}]
rect m1 [expr {$axis + 0.405}] [expr {$pair_y - 1.64}] [expr {$axis + 1.4}] [expr {$pair_y - 1.41}]
pin inp m1 [expr {$axis - 1.4}] [expr {$pair_y - 1.64}] [expr {$axis - 0.405}] [expr {$pair_y - 1.41}]
pin inn m1 [expr {$axis + 0.405}] [expr {$pair_y - 1.64}] [expr {$axis + 1.4}] [expr {$pair_y - 1.41}]

# Loads
set load_y 10.2
set load [device res_xhigh_po_0p35 w 0.35 l 0.9]
foreach {x name} [list [expr {$axis - 0.77}] outn [expr {$axis + 0.77}] outp] {
    place $load $x $load_y
    rect m1 [expr {$x - 0.125}] [expr {$pair_y + 1.0}] [expr {$x + 0.125}] [expr {$load_y - 2.3}]
    pin $name m1 [expr {$x - 0.115}] [expr {$pair_y - 1.25}] [expr {$x + 0.115}] [expr {$pair_y + 1.25}]
}
rect m1 0.1 [expr {$load_y + 2.2}] 7.5 [expr {$load_y + 2.6}]
pin VDD m1 0.1 [expr {$load_y + 2.2}] 7.5 [expr {$load_y + 2.6}]
pin VSS m1 0.1 0.06 7.5 0.35

# -----------------------------------------------------------------------------
# cml_stage
# -----------------------------------------------------------------------------

# The ring nodes stay in a core 4 um wide: the input pair M1 and M2 with
# their tails joined between them, the latch pair M4 and M3 beside them
# with their drains bridged to the pair's, the cross-coupling in two
# metal2 tracks above, and the loads R2 and R1 on top. The tail and latch
# sources sit in two rows below, out of the core, and the tail reaches
# the pair in metal3 across the latch strap.

begin cml_stage

set load_type    res_xhigh_po_0p69
set load_width   0.69
set load_length  0.52
set pair_width   6.0
set pair_length  0.3
set latch_width  3.0
set latch_length 0.3
set source_width  2.0
set source_length 1.0
set tail_units   14
set latch_units  8

# Stripe offsets from the gate, finger pitch and device centres
set pair_stripe  [expr {$pair_length / 2 + 0.145}]
set latch_stripe [expr {$latch_length / 2 + 0.145}]
set pitch        [expr {$source_length + 0.29}]
set pair_x       [expr {$pair_stripe + 0.305}]
set latch_x      [expr {$pair_x + $pair_stripe + $latch_stripe + 0.61}]
set node_x       [expr {$pair_x + $pair_stripe}]
set outer_x      [expr {$latch_x + $latch_stripe}]

# Rows from the bottom
set tail_y       [expr {1.0 + $source_width / 2}]
set rail_y       [expr {$tail_y + $source_width / 2 + 0.8}]
set source_y     [expr {$rail_y + 1.0 + $source_width / 2}]
set gates_top    [expr {$source_y + $source_width / 2 + 0.39}]
set pair_y       [expr {$gates_top + 1.11 + $pair_width / 2}]
set latch_y      [expr {$pair_y + ($pair_width - $latch_width) / 2}]
set cross_a      [expr {$latch_y + $latch_width / 2 + 0.33}]
set cross_b      [expr {$cross_a + 1.0}]

# A row of current sources: the vbn device of the given fingers and a
# one-finger device beside it, drains to a metal2 strap, sources down to
# the tap below, gates in metal1 on top. Returns the x of the first gate,
# of every drain and of the single device.
proc sources {x y units} {
    global pitch source_width source_length
    mos nfet_01v8 $x $y w $source_width l $source_length nf $units topc 1 botc 0
    set single [expr {$x + $units * $pitch / 2 + 0.35 + $pitch / 2 + 0.29}]
    mos nfet_01v8 $single $y w $source_width l $source_length topc 1 botc 0
    set drains {}
    foreach {x0 count} [list $x $units $single 1] {
        for {set i 0} {$i <= $count} {incr i} {
            set stripe [expr {$x0 + ($i - $count / 2.0) * $pitch}]
            if {$i % 2} {
                via1 $stripe $y
                lappend drains $stripe
            } else {
                rect m1 [expr {$stripe - 0.115}] [expr {$y - $source_width / 2 - 0.8}] [expr {$stripe + 0.115}] [expr {$y - $source_width / 2}]
            }
        }
    }
    set gates [expr {($units - 1) * $pitch / 2 + $source_length / 2 - 0.02}]
    set pads [expr {$y + $source_width / 2}]
    rect m1 [expr {$x - $gates}] [expr {$pads + 0.16}] [expr {$x + $gates}] [expr {$pads + 0.39}]
    return [list [expr {$x - ($units - 1) * $pitch / 2}] $drains $single]
}

# Tail and latch sources. A drain of the tail row sits at x = 0, under the
# joined tails of the pair, and the gates of both rows line up, so that
# vbn can join them at the first latch gate left of the latch column.
set middle [expr {2 * int($tail_units / 4) + 1}]
set tail_x [expr {-($middle - $tail_units / 2.0) * $pitch}]
set first [expr {$tail_x - ($tail_units - 1) * $pitch / 2}]
set first [expr {$first + floor((-$outer_x - 0.6 - $first) / $pitch) * $pitch}]
set latch_source_x [expr {$first + ($latch_units - 1) * $pitch / 2}]
lassign [sources $tail_x $tail_y $tail_units] tail_gate tail_drains fine_x
lassign [sources $latch_source_x $source_y $latch_units] latch_gate latch_drains latch_fine_x
set left  [expr {min($tail_x - $tail_units * $pitch / 2, $latch_source_x - $latch_units * $pitch / 2) - 0.5}]
set right [expr {max($fine_x, $latch_fine_x) + $pitch / 2 + 0.7}]
ptap $left $right 0
ptap $left $right $rail_y
rect m1 [expr {$right - 0.4}] 0.2 [expr {$right - 0.1}] [expr {$rail_y + 0.2}]
rect m2 [expr {[lindex $tail_drains 0] - 0.16}] [expr {$tail_y - 0.16}] [expr {[lindex $tail_drains end] + 0.16}] [expr {$tail_y + 0.16}]
rect m2 [expr {min([lindex $latch_drains 0], -$outer_x) - 0.16}] [expr {$source_y - 0.16}] [expr {max([lindex $latch_drains end], $outer_x) + 0.16}] [expr {$source_y + 0.16}]
set tail_pads [expr {$tail_y + $source_width / 2 + 0.275}]
set latch_pads [expr {$source_y + $source_width / 2 + 0.275}]
via1 $latch_gate $tail_pads
via1 $latch_gate $latch_pads
rect m2 [expr {$latch_gate - 0.16}] $tail_pads [expr {$latch_gate + 0.16}] $latch_pads
set pad [expr {$source_length / 2 - 0.02}]
pin vbn    m1 [expr {$tail_gate - $pad}] [expr {$tail_pads - 0.115}] [expr {$tail_gate + $pad}] [expr {$tail_pads + 0.115}]
pin vfine  m1 [expr {$fine_x - $pad}] [expr {$tail_pads - 0.115}] [expr {$fine_x + $pad}] [expr {$tail_pads + 0.115}]
pin vlatch m1 [expr {$latch_fine_x - $pad}] [expr {$latch_pads - 0.115}] [expr {$latch_fine_x + $pad}] [expr {$latch_pads + 0.115}]
pin VSS    m1 $left 0.06 $right 0.35

# Tail in metal3 over the latch strap
set half [expr {$pair_width / 2}]
via12 0 [expr {$pair_y - $half + 0.3}]
via2 0 $tail_y
rect m3 -0.25 $tail_y 0.25 [expr {$pair_y - $half + 0.3}]

# Input pair, gates below
mos nfet_01v8 -$pair_x $pair_y w $pair_width l $pair_length topc 0 botc 1
mos nfet_01v8 $pair_x $pair_y w $pair_width l $pair_length topc 0 botc 1
rect m1 [expr {-$pair_x + $pair_stripe - 0.115}] [expr {$pair_y - $half}] [expr {$pair_x - $pair_stripe + 0.115}] [expr {$pair_y + $half}]
set pad_y [expr {$pair_y - $half - 0.275}]
foreach {x name} [list -$pair_x inp $pair_x inn] {
    rect m1 [expr {$x - 0.2}] [expr {$pad_y - 0.115}] [expr {$x + 0.2}] [expr {$pad_y + 0.115}]
    pin $name m1 [expr {$x - 0.2}] [expr {$pad_y - 0.115}] [expr {$x + 0.2}] [expr {$pad_y + 0.115}]
}

# Latch pair, gates above, drains bridged to the pair, sources down to
# the latch strap
set column [expr {$gates_top + 0.41}]
mos nfet_01v8 -$latch_x $latch_y w $latch_width l $latch_length topc 1 botc 0
mos nfet_01v8 $latch_x $latch_y w $latch_width l $latch_length topc 1 botc 0
foreach side {-1 1} {
    set inner [expr {$side * ($latch_x - $latch_stripe)}]
    set outer [expr {$side * $outer_x}]
    set node  [expr {$side * $node_x}]
    rect m1 [expr {min($inner, $node) - 0.115}] [expr {$latch_y - 0.3}] [expr {max($inner, $node) + 0.115}] [expr {$latch_y + 0.3}]
    rect m1 [expr {$outer - 0.115}] $column [expr {$outer + 0.115}] $latch_y
    via1 $outer $column
    rect m2 [expr {$outer - 0.14}] $source_y [expr {$outer + 0.14}] $column
}

# Cross-coupling: outp to the gate of M4, outn to the gate of M3
via1 -$latch_x $cross_a
via1 $node_x $cross_a
rect m2 [expr {-$latch_x - 0.16}] [expr {$cross_a - 0.16}] [expr {$node_x + 0.16}] [expr {$cross_a + 0.16}]
rect m1 [expr {$latch_x - 0.115}] $cross_a [expr {$latch_x + 0.115}] $cross_b
via1 $latch_x $cross_b
via1 -$node_x $cross_b
rect m2 [expr {-$node_x - 0.16}] [expr {$cross_b - 0.16}] [expr {$latch_x + 0.16}] [expr {$cross_b + 0.16}]

# Loads. The kit's heads are 2.1 um of metal1 beyond the body.
set head [expr {($load_length - 0.16) / 2 + 0.025}]
set load_y [expr {$cross_b + 0.5 + $head + 2.105}]
set load [device $load_type w $load_width l $load_length]
foreach {x name} [list -$node_x outn $node_x outp] {
    place $load $x $load_y
    rect m1 [expr {$x - 0.115}] [expr {$pair_y + $half}] [expr {$x + 0.115}] [expr {$load_y - $head - 1.9}]
    pin $name m1 [expr {$x - 0.115}] [expr {$pair_y - $half}] [expr {$x + 0.115}] [expr {$pair_y + $half}]
}
set rail [expr {$load_y + $head + 1.9}]
rect m1 [expr {-$outer_x}] $rail $outer_x [expr {$rail + 0.4}]
pin VDD m1 [expr {-$outer_x}] $rail $outer_x [expr {$rail + 0.4}]

# -----------------------------------------------------------------------------
# band_cell
# -----------------------------------------------------------------------------

# The node touches nothing but a metal1 strap and the drains of the PMOS
# switches, which sit in two rows, one on either side of it. Away from the
# strap each bit's top plates leave its switch in metal2, pass its
# grounding NMOS and reach its MIM units through a metal4 track. The
# bottom plates are a metal3 plane on VSS on each side. Distances below
# are from the strap, and side is +1 above it and -1 below.

begin band_cell

# gate, units, switch width, switch fingers, ground width, side
set bits {
    b4n 16 4.2   2 0.42  1
    b5n 32 8.4   4 0.42  1
    b0n 1  0.42  1 0.42 -1
    b1n 2  0.525 1 0.42 -1
    b2n 4  1.05  1 0.42 -1
    b3n 8  2.1   1 0.42 -1
}
set edge_d        0.8
set top_d         3.5
set well_d        3.6
set ground_d      4.3
set rail_d        [expr {$ground_d + 1.01}]
set land_d        [expr {$rail_d + 1.01}]
set block_columns 4
set unit_length   1.0
set unit_pitch    1.84

# Switches and grounds of the bits on one side, one column a bit, each
# switch's channel starting edge_d from the strap. A one-finger switch
# takes its gate contact on the far side and sends its drain to the strap
# in metal1. At L = 0.15 the kit's procedure interleaves the gate contacts
# of a many-finger device, so those switches keep their node drains inside
# and reach the strap in metal2, and their gate leaves beside them.
# Returns the columns, the first and last node drain and the right end.
proc switches {side bits} {
    global edge_d top_d ground_d rail_d land_d
    set near [expr {$side > 0 ? "botc" : "topc"}]
    set far  [expr {$side > 0 ? "topc" : "botc"}]
    set x 0.0
    set columns {}
    set drains {}
    foreach {gate units width fingers ground where} $bits {
        if {$where != $side} continue
        set finger [expr {$width / $fingers}]
        set centre [expr {$side * ($edge_d + $finger / 2)}]
        set pitch [expr {$fingers > 1 ? 0.48 : 0.44}]
        set span [expr {$fingers * $pitch + 0.29}]
        set x [expr {$x + $span / 2 + ($fingers > 1 ? 0.6 : 0.0)}]
        lappend columns $x

        if {$fingers == 1} {
            lassign [mos pfet_01v8 $x $centre w $width l 0.15 $near 0 $far 1] channel pads
            rect m1 [expr {$x + 0.105}] $centre [expr {$x + 0.335}] 0
            via1 [expr {$x - 0.22}] $centre
            rect m2 [expr {$x - 0.36}] $centre [expr {$x - 0.08}] [expr {$side * $top_d}]
            rect m2 [expr {$x - 0.38}] [expr {$side * $top_d - 0.16}] [expr {$x + 0.16}] [expr {$side * $top_d + 0.16}]
            lappend drains [expr {$x + 0.22}]
            set start [expr {$side * $top_d}]
            set gate_x $x
            lassign $pads x0 y0 x1 y1
            set strip [list [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]]
            rect m1 {*}$strip
            set from [lindex $strip [expr {$side > 0 ? 3 : 1}]]
        } else {
            lassign [mos pfet_01v8 $x $centre w $finger l 0.15 nf $fingers] channel pads above below
            set inner [expr {$side * ($edge_d + 0.25)}]
            set outer [expr {$side * ($edge_d + $finger - 0.25)}]
            set nodes {}
            set tops {}
            for {set i 0} {$i <= $fingers} {incr i} {
                set stripe [expr {$x + ($i - $fingers / 2.0) * $pitch}]
                if {$i % 2} {
                    via1 $stripe $inner
                    lappend nodes $stripe
                } else {
                    via1 $stripe $outer
                    lappend tops $stripe
                }
            }
            rect m2 [expr {[lindex $nodes 0] - 0.16}] [expr {$inner - 0.16}] [expr {[lindex $nodes end] + 0.16}] [expr {$inner + 0.16}]
            rect m2 [expr {[lindex $tops 0] - 0.16}] [expr {$outer - 0.16}] [expr {[lindex $tops end] + 0.16}] [expr {$outer + 0.16}]
            rect m2 [expr {[lindex $nodes 0] - 0.14}] 0 [expr {[lindex $nodes 0] + 0.14}] $inner
            via1 [lindex $nodes 0] 0
            lappend drains [lindex $nodes 0] [lindex $nodes end]
            set start $outer

            # Gate contacts on both ends, joined beside the switch
            set gate_x [expr {[lindex $channel 0] - 0.6}]
            foreach bounds [list $above $below] {
                lassign $bounds x0 y0 x1 y1
                rect m1 [expr {$gate_x - 0.115}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
            }
            set near_pads [expr {$side > 0 ? $below : $above}]
            lassign $near_pads x0 y0 x1 y1
            set strip [list [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]]
            set from [lindex $strip [expr {$side > 0 ? 3 : 1}]]
        }
        pin $gate m1 {*}$strip

        # Grounding NMOS with its gate contact facing the switch
        set xg [expr {$x + ($fingers > 1 ? 0.24 : 0)}]
        lassign [mos nfet_01v8 $xg [expr {$side * $ground_d}] w $ground l 0.15 $near 1 $far 0] channel pads
        via1 [expr {$xg - 0.22}] [expr {$side * $ground_d}]
        rect m1 [expr {$xg + 0.105}] [expr {$side * $ground_d}] [expr {$xg + 0.335}] [expr {$side * ($rail_d + 0.2)}]
        rect m2 [expr {$xg - 0.38}] [expr {$side * $ground_d - 0.16}] [expr {$x + 0.14}] [expr {$side * $ground_d + 0.16}]
        lassign $pads x0 y0 x1 y1
        rect m1 [expr {min($x0 - 0.06, $gate_x - 0.115)}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
        set to [expr {$side > 0 ? $y0 - 0.03 : $y1 + 0.03}]
        rect m1 [expr {$gate_x - 0.115}] $from [expr {$gate_x + 0.115}] $to

        # Column to the landing of its metal4 track
        rect m2 [expr {$x - 0.14}] $start [expr {$x + 0.14}] [expr {$side * $land_d}]
        via2 $x [expr {$side * $land_d}]
        via3 $x [expr {$side * $land_d}]
        set x [expr {$x + $span / 2 + 0.5}]
    }
    return [list $columns [tcl::mathfunc::min {*}$drains] [tcl::mathfunc::max {*}$drains] $x]
}

# MIM units of the bits on one side in blocks, each bit reached by its own
# metal4 track. The last bit's track runs nearest the landings, so that no
# two tracks cross. Returns the near and far edge of the field and its
# right end.
proc units {side bits columns} {
    global land_d block_columns unit_pitch unit_length
    set count [llength $columns]
    set field_d [expr {$land_d + 0.6 + $count * 0.7 + 0.6}]
    set block_x [lindex $columns 0]
    set far $field_d
    set k 0
    foreach {gate units width fingers ground where} $bits {
        if {$where != $side} continue
        set column [lindex $columns $k]
        set track [expr {$side * ($land_d + 0.6 + ($count - 1 - $k) * 0.7)}]
        set spine [expr {max($block_x, $column)}]
        rect m4 [expr {$column - 0.25}] $track [expr {$column + 0.25}] [expr {$side * $land_d}]
        rect m4 [expr {$column - 0.15}] [expr {$track - 0.15}] [expr {$spine + 0.15}] [expr {$track + 0.15}]

        set across [expr {min($units, $block_columns)}]
        set rows [expr {($units + $across - 1) / $across}]
        set first [expr {$spine + 0.6}]
        for {set unit 0} {$unit < $units} {incr unit} {
            set ux [expr {$first + ($unit % $across) * $unit_pitch}]
            set near [expr {$field_d + ($unit / $across) * ($unit_length + 0.84)}]
            set mid [expr {$side * ($near + $unit_length / 2)}]
            set half [expr {$unit_length / 2}]
            rect mimcap $ux [expr {$mid - $half}] [expr {$ux + 1.0}] [expr {$mid + $half}]
            rect mimcc [expr {$ux + 0.2}] [expr {$mid - $half + 0.2}] [expr {$ux + 0.8}] [expr {$mid + $half - 0.2}]
            rect m4 [expr {$ux + 0.19}] [expr {$mid - $half + 0.19}] [expr {$ux + 0.81}] [expr {$mid + $half - 0.19}]
            if {$unit % $across == 0} {
                set last [expr {$first + (min($across, $units - $unit) - 1) * $unit_pitch}]
                rect m4 [expr {$spine - 0.15}] [expr {$mid - 0.15}] [expr {$last + 0.81}] [expr {$mid + 0.15}]
                set end $mid
            }
        }
        rect m4 [expr {$spine - 0.15}] [expr {$track - $side * 0.15}] [expr {$spine + 0.15}] [expr {$end + $side * 0.15}]
        set far [expr {max($far, $field_d + $rows * ($unit_length + 0.84))}]
        set block_x [expr {$first + $across * $unit_pitch + 0.6}]
        incr k
    }
    return [list $field_d $far $block_x]
}

# Switch rows and the node strap between them
set first 1e9
set last -1e9
set right 0.0
foreach side {1 -1} {
    lassign [switches $side $bits] columns($side) low high end
    set first [expr {min($first, $low)}]
    set last  [expr {max($last, $high)}]
    set right [expr {max($right, $end)}]
}
set strap [list [expr {$first - 0.115}] -0.115 [expr {$last + 0.115}] 0.115]
rect m1 {*}$strap
pin node m1 {*}$strap

# N-well of both rows with a tap at either end, off the strap
rect nwell -1.6 -$well_d [expr {$right + 1.4}] $well_d
ntap -1.3 -0.4 -0.205
ntap [expr {$right + 0.2}] [expr {$right + 1.1}] -0.205
pin VDD m1 -1.3 -0.145 -0.4 0.145

# Units, bottom-plate planes and their VSS taps, joined at the right end
set plane_right $right
foreach side {1 -1} {
    lassign [units $side $bits $columns($side)] field far end
    set fields($side) [list $field $far]
    set plane_right [expr {max($plane_right, $end, $right + 2.5)}]
}
foreach side {1 -1} {
    lassign $fields($side) field far
    set edge [expr {$side > 0 ? $rail_d - 0.41 : -$rail_d}]
    ptap -1.3 $plane_right $edge
    rect m3 [expr {[lindex $columns($side) 0] - 0.5}] [expr {$side * ($field - 0.4)}] $plane_right [expr {$side * ($far + 0.2)}]
    rect m3 [expr {$plane_right - 0.8}] [expr {$side * ($field - 0.4)}] $plane_right [expr {$side * ($rail_d - 0.2)}]
    via12 [expr {$plane_right - 0.4}] [expr {$side * ($rail_d - 0.2)}]
}
rect m1 [expr {$plane_right - 0.4}] [expr {-$rail_d + 0.2}] [expr {$plane_right - 0.1}] [expr {$rail_d - 0.2}]
pin VSS m1 -1.3 [expr {-$rail_d + 0.06}] $plane_right [expr {-$rail_d + 0.35}]

# -----------------------------------------------------------------------------
# dac_cell
# -----------------------------------------------------------------------------

# One unit of the fine DAC, 3 um wide. The units of a bit are placed in a
# row, every second one mirrored about its vertical edge, so that
# neighbours share the out drain at x = 0 and the dump drain at x = 3.
# The unit, bit and bitn straps run to both edges, which puts the units
# of a bit in parallel. From the bottom: VDD tap, inverter, VSS tap,
# current source M1 turned upright, steering pair M2 and M3.

begin dac_cell
set width 3.0
set middle [expr {$width / 2}]

# Rails
ptap 0 $width 0
rect nwell -0.18 -3.21 [expr {$width + 0.18}] -1.3
ntap 0 $width -3.03

# Inverter, one poly line through both devices
set inverter_x 1.5
mos nfet_01v8 $inverter_x -0.51 w 0.42 l 0.15 topc 0 botc 0
mos pfet_01v8 $inverter_x -1.9 w 0.84 l 0.15 topc 0 botc 0
rect poly [expr {$inverter_x - 0.075}] -1.4 [expr {$inverter_x + 0.075}] -0.8
rect poly [expr {$inverter_x - 0.765}] -1.265 $inverter_x -0.935
rect pc   [expr {$inverter_x - 0.685}] -1.185 [expr {$inverter_x - 0.515}] -1.015
rect li   [expr {$inverter_x - 0.765}] -1.185 [expr {$inverter_x - 0.435}] -1.015
rect mcon [expr {$inverter_x - 0.685}] -1.185 [expr {$inverter_x - 0.515}] -1.015
rect m1   0.26 -1.215 [expr {$inverter_x - 0.455}] -0.985
via1 0.42 -1.1
rect m1 [expr {$inverter_x - 0.335}] -0.51 [expr {$inverter_x - 0.105}] 0.2
rect m1 [expr {$inverter_x - 0.335}] -2.8 [expr {$inverter_x - 0.105}] -1.9
rect m1 [expr {$inverter_x + 0.105}] -1.9 [expr {$inverter_x + 0.335}] -0.51
rect m1 [expr {$inverter_x + 0.105}] -1.26 2.76 -0.94
via1 2.58 -1.1

# Current source, its gate pads left and right
set source_y 3.1
place [device nfet_01v8 w 0.42 l 4] $middle $source_y 90
rect m1 [expr {$middle - 0.115}] 0.2 [expr {$middle - 0.115 + 0.23}] [expr {$source_y - 2.1}]
via12 [expr {$middle - 0.485}] $source_y
rect m3 0 [expr {$source_y - 0.25}] $width [expr {$source_y + 0.25}]
pin vbd m3 0 [expr {$source_y - 0.25}] $width [expr {$source_y + 0.25}]

# Steering pair. The kit's gate contacts would sit 0.11 um from those of
# the mirrored neighbour, so each gate turns inwards to its own contact.
set steering_y 5.9
foreach {gate contact} [list 0.22 0.42 [expr {$width - 0.22}] [expr {$width - 0.42}]] {
    mos nfet_01v8 $gate $steering_y w 0.42 l 0.15 topc 0 botc 0
    rect poly [expr {$gate - 0.075}] [expr {$steering_y - 0.8}] [expr {$gate + 0.075}] [expr {$steering_y - 0.2}]
    rect poly [expr {min($gate - 0.075, $contact - 0.165)}] [expr {$steering_y - 1.085}] [expr {max($gate + 0.075, $contact + 0.165)}] [expr {$steering_y - 0.755}]
    rect pc   [expr {$contact - 0.085}] [expr {$steering_y - 1.005}] [expr {$contact + 0.085}] [expr {$steering_y - 0.835}]
    rect li   [expr {$contact - 0.165}] [expr {$steering_y - 1.005}] [expr {$contact + 0.165}] [expr {$steering_y - 0.835}]
    rect mcon [expr {$contact - 0.085}] [expr {$steering_y - 1.005}] [expr {$contact + 0.085}] [expr {$steering_y - 0.835}]
    via1 $contact [expr {$steering_y - 0.92}]
}

# Gates to the inverter
rect m2 0.28 -1.1 0.56 [expr {$steering_y - 0.92}]
rect m2 2.44 -1.1 2.72 [expr {$steering_y - 0.92}]
via2 0.42 1.9
via2 2.58 4.3
rect m3 0 1.65 $width 2.15
rect m3 0 4.05 $width 4.55
pin bit m3 0 1.65 $width 2.15

# Unit node
rect m1 0.325 [expr {$steering_y - 0.21}] 2.675 [expr {$steering_y + 0.21}]
rect m1 [expr {$middle - 0.115}] [expr {$source_y + 2.0}] [expr {$middle + 0.115}] $steering_y
via1 $middle $steering_y
rect m2 0 [expr {$steering_y - 0.16}] $width [expr {$steering_y + 0.16}]

# Outputs on the shared edges
rect m1 -0.115 $steering_y 0.115 [expr {$steering_y + 0.6}]
via1 0 [expr {$steering_y + 0.6}]
rect m2 0 [expr {$steering_y + 0.44}] $width [expr {$steering_y + 0.76}]
rect m1 [expr {$width - 0.115}] $steering_y [expr {$width + 0.115}] [expr {$steering_y + 1.2}]
via1 $width [expr {$steering_y + 1.2}]
rect m2 0 [expr {$steering_y + 1.04}] $width [expr {$steering_y + 1.36}]
pin out  m2 0 [expr {$steering_y + 0.44}] $width [expr {$steering_y + 0.76}]
pin dump m2 0 [expr {$steering_y + 1.04}] $width [expr {$steering_y + 1.36}]
pin VSS m1 0 0.06 $width 0.35
pin VDD m1 0 -2.97 $width -2.68

# Four units as a bit places them, for the abutment check
begin dac_cell_row
foreach {x orient} {0 0 6 h 6 0 12 h} {
    place dac_cell $x 0 $orient
}

cellname delete (UNNAMED)
writeall force
quit -noprompt
