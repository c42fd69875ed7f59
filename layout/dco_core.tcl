# -----------------------------------------------------------------------------
# dco_core.tcl    DCO core and its cells in Magic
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
    set access {}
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
        lappend access $gate [expr {$fingers > 1 ? $gate_x - 0.1 : $x + 0.505}] $gate_x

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
    return [list $columns [tcl::mathfunc::min {*}$drains] [tcl::mathfunc::max {*}$drains] $x $access]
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
    lassign [switches $side $bits] columns($side) low high end access($side)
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

# Gate access in metal4 between the rails, out to the far end, where the
# banks of the core are joined per bit. Each gate drops a via stack beside
# its column, b3n's past the end of the row along its grounding gate, and
# the tracks are stacked so that none crosses another's stub.
set access_tracks {
    b5n  3.5    3.5    0
    b4n  3.5    4.2    0
    b3n -3.815 -3.815  0.44
    b2n -3.4   -3.1    0
    b1n -3.4   -4.515  0
    b0n -3.4   -5.215  0
}
foreach {gate via_x gate_x} [concat $access(1) $access(-1)] {
    set via($gate) [list $via_x $gate_x]
}
foreach {gate y track shift} $access_tracks {
    lassign $via($gate) via_x gate_x
    set via_x [expr {$via_x + $shift}]
    rect m1 [expr {min($gate_x, $via_x) - 0.115}] [expr {$y - 0.115}] [expr {max($gate_x, $via_x) + 0.115}] [expr {$y + 0.115}]
    via12 $via_x $y
    via3 $via_x $y
    rect m4 [expr {$via_x - 0.15}] [expr {min($y, $track) - 0.15}] [expr {$via_x + 0.15}] [expr {max($y, $track) + 0.15}]
    rect m4 [expr {$via_x - 0.15}] [expr {$track - 0.15}] $plane_right [expr {$track + 0.15}]
    pin $gate m4 [expr {$plane_right - 0.5}] [expr {$track - 0.15}] $plane_right [expr {$track + 0.15}]
}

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
pin bitn m3 0 4.05 $width 4.55

# Unit node
rect m1 0.325 [expr {$steering_y - 0.21}] 2.675 [expr {$steering_y + 0.21}]
rect m1 [expr {$middle - 0.115}] [expr {$source_y + 2.0}] [expr {$middle + 0.115}] $steering_y
via1 $middle $steering_y
rect m2 0 [expr {$steering_y - 0.16}] $width [expr {$steering_y + 0.16}]
pin unit m2 0 [expr {$steering_y - 0.16}] $width [expr {$steering_y + 0.16}]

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

# -----------------------------------------------------------------------------
# dac_array
# -----------------------------------------------------------------------------

# Every bit but the LSB is split into two rows placed at equal distances
# above and below the LSB's row, and every row is centred on x = 0, so the
# seven bits share one centroid. The two halves of a bit are joined on
# bit, bitn and the unit node, which keeps the bit one parallel group, and
# the largest bits sit nearest the centre. Three metal4 trunks run up the
# centre (fine_sum, vbd, fine_dump) to the mirrors above the rows, and the
# joins run in metal4 right of each bit's rows, where the straps are
# extended beyond the last unit.

begin dac_array
set row_pitch   10.8
set unit_width  3.0
set track_pitch 0.8
set sum_x       -1.0
set dump_x      1.0

proc via23 {x y} {
    via2 $x $y
    via3 $x $y
}

proc via123 {x y} {
    via1 $x $y
    via2 $x $y
    via3 $x $y
}

# A bit's row of units, centred on x = 0, every second unit mirrored
proc units_row {count y} {
    global unit_width
    set left [expr {-$count * $unit_width / 2}]
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2} {
            place dac_cell [expr {$left + ($i + 1) * $unit_width}] $y h
        } else {
            place dac_cell [expr {$left + $i * $unit_width}] $y
        }
    }
    return [expr {$count * $unit_width / 2}]
}

# Rows from the top: bit, half of its units, offset in rows from the LSB
set rows {}
foreach bit {1 2 3 4 5 6} {
    lappend rows $bit [expr {1 << ($bit - 1)}] [expr {7 - $bit}]
}
lappend rows 0 1 0
foreach bit {6 5 4 3 2 1} {
    lappend rows $bit [expr {1 << ($bit - 1)}] [expr {$bit - 7}]
}
set top_row    [expr {6 * $row_pitch}]
set bottom_row [expr {-6 * $row_pitch}]
set array_left [expr {-32 * $unit_width / 2}]

# Join tracks right of each bit's rows: bit, bitn, unit
set next 2.2
foreach bit {0 1 2 3 4 5 6} {
    set end [expr {(1 << max($bit - 1, 0)) * $unit_width / 2}]
    set x [expr {max($next, $end + 0.7)}]
    set joins($bit) {}
    foreach strap [expr {$bit ? {bit bitn unit} : {bit}}] {
        lappend joins($bit) $x
        set x [expr {$x + $track_pitch}]
    }
    set next $x
}
set array_right [expr {$next - $track_pitch + 1.0}]

set rail_left [expr {$array_left - 2.0}]
set vdd_x     [expr {$array_left - 1.0}]
foreach {bit half offset} $rows {
    set y [expr {$offset * $row_pitch}]
    set end [units_row $half $y]
    set rows_y($bit,[expr {$offset >= 0 ? "upper" : "lower"}]) $y

    # Trunks
    via23 $sum_x [expr {$y + 6.5}]
    via23 $dump_x [expr {$y + 7.1}]
    via3 0 [expr {$y + 3.1}]

    # Supplies to the left: VSS to the guard ring, VDD to its strap
    rect m1 $rail_left [expr {$y + 0.06}] [expr {-$end}] [expr {$y + 0.35}]
    rect m1 [expr {$vdd_x - 0.16}] [expr {$y - 2.97}] [expr {-$end}] [expr {$y - 2.68}]
    via1 $vdd_x [expr {$y - 2.825}]

    # Straps out to the join tracks
    lassign $joins($bit) bit_x bitn_x unit_x
    rect m3 $end [expr {$y + 1.65}] [expr {$bit_x + 0.25}] [expr {$y + 2.15}]
    via3 $bit_x [expr {$y + 1.9}]
    if {$bit} {
        rect m3 $end [expr {$y + 4.05}] [expr {$bitn_x + 0.25}] [expr {$y + 4.55}]
        via3 $bitn_x [expr {$y + 4.3}]
        rect m2 $end [expr {$y + 5.74}] [expr {$unit_x + 0.185}] [expr {$y + 6.06}]
        via23 $unit_x [expr {$y + 5.9}]
    }
}

# Join tracks and the bit inputs at the bottom edge
set bottom_edge [expr {$bottom_row - 5.0}]
foreach bit {0 1 2 3 4 5 6} {
    lassign $joins($bit) bit_x bitn_x unit_x
    set upper [expr {$bit ? $rows_y($bit,upper) : 0}]
    set lower [expr {$bit ? $rows_y($bit,lower) : 0}]
    rect m4 [expr {$bit_x - 0.25}] $bottom_edge [expr {$bit_x + 0.25}] [expr {$upper + 2.15}]
    pin f$bit m4 [expr {$bit_x - 0.25}] $bottom_edge [expr {$bit_x + 0.25}] [expr {$bottom_edge + 0.5}]
    if {$bit} {
        rect m4 [expr {$bitn_x - 0.25}] [expr {$lower + 4.05}] [expr {$bitn_x + 0.25}] [expr {$upper + 4.55}]
        rect m4 [expr {$unit_x - 0.25}] [expr {$lower + 5.65}] [expr {$unit_x + 0.25}] [expr {$upper + 6.15}]
    }
}

# -----------------------------------------------------------------------------
# Mirrors above the rows
# -----------------------------------------------------------------------------

# One row of single-finger devices with their gates on top. Every source
# and drain drops to one of six buses below the row, and every gate rises
# to a gate track above it. The PMOS of both sides are interdigitated in
# ABBA order (sum, dump, dump, sum), with the three mirror devices of each
# side spread over it. The NMOS diodes of vfine and vlatch share one
# centroid, with the two keep-alive sources side by side between them.

set mirror_y   [expr {$top_row + 7.26 + 8.2}]
set bus_top    [expr {$mirror_y - 3.0 - 0.6}]
set bus_nets   {VDD fine_sum vfine fine_dump vlatch VSS}
set p_pitch    1.4
set n_pitch    2.2
foreach net $bus_nets {
    set bus($net) [expr {$bus_top - [lsearch $bus_nets $net] * 0.7}]
}
set gate_track0 [expr {$mirror_y + 3.0 + 0.8}]
set gate_track1 [expr {$gate_track0 + 0.7}]
set gate_track2 [expr {$gate_track0 + 1.4}]
set gate_track3 [expr {$gate_track0 + 3.0}]

# type, w, l, x, source, drain, gate, gate track
set devices {}
set sum_mirrors  {4 11 20}
set dump_mirrors {5 13 17}
for {set p 0} {$p < 24} {incr p} {
    set x [expr {($p - 11.5) * $p_pitch}]
    set sum [expr {$p % 4 == 0 || $p % 4 == 3}]
    if {$sum} {
        set drain [expr {$p in $sum_mirrors ? "vfine" : "fine_sum"}]
        lappend devices pfet_01v8 6 0.35 $x VDD $drain fine_sum $gate_track0
    } else {
        set drain [expr {$p in $dump_mirrors ? "vlatch" : "fine_dump"}]
        lappend devices pfet_01v8 6 0.35 $x VDD $drain fine_dump $gate_track1
    }
}
foreach {p drain} {-3 fine_sum -2 fine_dump} {
    lappend devices pfet_01v8 0.42 0.15 [expr {($p - 11.5) * $p_pitch}] VDD $drain en $gate_track0
}
set n_first [expr {12.5 * $p_pitch + 2.0}]
set k 0
foreach {drain gate} {vfine vfine vlatch vlatch fine_sum vbd fine_dump vbd vlatch vlatch vfine vfine} {
    lappend devices nfet_01v8 2 1 [expr {$n_first + $k * $n_pitch}] VSS $drain $gate \
        [expr {$gate eq "vbd" ? $gate_track3 : $gate eq "vfine" ? $gate_track1 : $gate_track2}]
    incr k
}

set low 1e9
set high -1e9
foreach {type w l x source drain gate track} $devices {
    set y [expr {$mirror_y - 3.0 + $w / 2.0}]
    lassign [mos $type $x $y w $w l $l topc 1 botc 0] channel pads
    set stripe [expr {$l / 2.0 + 0.145}]
    foreach {sx net} [list [expr {$x - $stripe}] $source [expr {$x + $stripe}] $drain] {
        rect m1 [expr {$sx - 0.115}] $bus($net) [expr {$sx + 0.115}] [expr {$y - $w / 2 + 0.1}]
        via1 $sx $bus($net)
    }
    lassign $pads x0 y0 x1 y1
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $track
    via1 $x $track
    lappend tracks($gate,$track) $x
    set low [expr {min($low, $x - 1.0)}]
    set high [expr {max($high, $x + 1.0)}]
}

# Exits of the bias lines and of en, at the right and left ends
set vfine_x  [expr {$high + 0.6}]
set vlatch_x [expr {$high + 1.4}]
set en_x     [expr {(-3 - 11.5) * $p_pitch - 1.4}]

# Gate tracks, one per gate net and group, each reaching its exit or trunk
foreach key [array names tracks] {
    lassign [split $key ,] gate track
    set xs [lsort -real $tracks($key)]
    set x0 [lindex $xs 0]
    set x1 [lindex $xs end]
    switch $gate {
        fine_sum  { set x0 [expr {min($x0, $sum_x)}] }
        fine_dump { set x1 [expr {max($x1, $dump_x)}] }
        vbd       { set x0 0 }
        vfine     { set x1 $vfine_x }
        vlatch    { set x1 $vlatch_x }
        en        { set x0 $en_x }
    }
    rect m2 [expr {$x0 - 0.16}] [expr {$track - 0.16}] [expr {$x1 + 0.16}] [expr {$track + 0.16}]
}

# Buses, VDD out to the strap of the rows
foreach net $bus_nets {
    set x0 [expr {$net eq "VDD" ? $vdd_x - 0.16 : $low - 1.0}]
    rect m2 $x0 [expr {$bus($net) - 0.16}] [expr {$vlatch_x + 0.6}] [expr {$bus($net) + 0.16}]
}

# Wells and body ties: an n tap along the top of the PMOS well and a p tap
# under the buses
set p_left  [expr {(-3 - 11.5) * $p_pitch - 1.0}]
set p_right [expr {12.5 * $p_pitch}]
set well_tap [expr {$gate_track2 + 0.5}]
rect nwell [expr {$p_left - 0.4}] [expr {$mirror_y - 3.5}] [expr {$p_right + 0.2}] [expr {$well_tap + 0.6}]
ntap $p_left $p_right $well_tap
rect m1 [expr {$p_left + 0.05}] $bus(VDD) [expr {$p_left + 0.35}] [expr {$well_tap + 0.2}]
via1 [expr {$p_left + 0.2}] $bus(VDD)

set body_tap [expr {$bus(VSS) - 0.9}]
set n_right [expr {$n_first + 5 * $n_pitch + 1.2}]
rect m1 [expr {$n_right - 0.15}] [expr {$body_tap + 0.2}] [expr {$n_right + 0.15}] $bus(VSS)
via1 $n_right $bus(VSS)

# Trunks from the rows to the mirrors, and the exits to the top edge
set top_edge [expr {$gate_track3 + 2.5}]
rect m4 [expr {$sum_x - 0.25}] [expr {$bottom_row + 6.25}] [expr {$sum_x + 0.25}] [expr {$gate_track0 + 0.25}]
via23 $sum_x $bus(fine_sum)
via23 $sum_x $gate_track0
rect m4 [expr {$dump_x - 0.25}] [expr {$bottom_row + 6.85}] [expr {$dump_x + 0.25}] [expr {$gate_track1 + 0.25}]
via23 $dump_x $bus(fine_dump)
via23 $dump_x $gate_track1
rect m4 -0.25 [expr {$bottom_row + 2.85}] 0.25 $top_edge
via23 0 $gate_track3
foreach {x net track} [list $vfine_x vfine $gate_track1 $vlatch_x vlatch $gate_track2] {
    via23 $x $bus($net)
    via23 $x $track
    rect m4 [expr {$x - 0.25}] [expr {$bus($net) - 0.25}] [expr {$x + 0.25}] $top_edge
    pin $net m4 [expr {$x - 0.25}] [expr {$top_edge - 0.5}] [expr {$x + 0.25}] $top_edge
}
via23 $en_x $gate_track0
rect m4 [expr {$en_x - 0.25}] [expr {$gate_track0 - 0.25}] [expr {$en_x + 0.25}] $top_edge
pin en  m4 [expr {$en_x - 0.25}] [expr {$top_edge - 0.5}] [expr {$en_x + 0.25}] $top_edge
pin vbd m4 -0.25 [expr {$top_edge - 0.5}] 0.25 $top_edge
rect m2 [expr {$vdd_x - 0.16}] [expr {$bottom_row - 2.97}] [expr {$vdd_x + 0.16}] $top_edge
pin VDD m2 [expr {$vdd_x - 0.16}] [expr {$top_edge - 0.5}] [expr {$vdd_x + 0.16}] $top_edge
box values [expr {$sum_x - 0.25}]um 0um [expr {$sum_x + 0.25}]um 0.5um
label fine_sum c m4
box values [expr {$dump_x - 0.25}]um 0um [expr {$dump_x + 0.25}]um 0.5um
label fine_dump c m4

# Guard ring on VSS, which the rails of the rows and the body tap touch
proc vtap {x y0 y1} {
    rect psd  $x $y0 [expr {$x + 0.41}] $y1
    rect psc  [expr {$x + 0.12}] [expr {$y0 + 0.2}] [expr {$x + 0.29}] [expr {$y1 - 0.2}]
    rect li   [expr {$x + 0.12}] [expr {$y0 - 0.2}] [expr {$x + 0.29}] [expr {$y1 + 0.2}]
    rect mcon [expr {$x + 0.12}] [expr {$y0 + 0.2}] [expr {$x + 0.29}] [expr {$y1 - 0.2}]
    rect m1   [expr {$x + 0.06}] [expr {$y0 - 0.2}] [expr {$x + 0.35}] [expr {$y1 + 0.2}]
}
proc guard {x0 y0 x1 y1} {
    ptap [expr {$x0 - 0.41}] [expr {$x1 + 0.41}] [expr {$y0 - 0.41}]
    ptap [expr {$x0 - 0.41}] [expr {$x1 + 0.41}] $y1
    vtap [expr {$x0 - 0.41}] $y0 $y1
    vtap $x1 $y0 $y1
}
set ring_left   [expr {$rail_left + 0.1}]
set ring_right  [expr {max($array_right, $vlatch_x + 0.6) + 1.0}]
set ring_bottom [expr {$bottom_row - 4.0}]
set ring_top    [expr {$gate_track3 + 1.2}]
guard $ring_left $ring_bottom $ring_right $ring_top
ptap [expr {$ring_left + 0.3}] [expr {$ring_right - 0.3}] $body_tap
rect m1 [expr {$ring_left - 0.2}] [expr {$body_tap + 0.06}] [expr {$ring_right + 0.2}] [expr {$body_tap + 0.35}]
pin VSS m1 [expr {$ring_left - 0.41}] [expr {$ring_top + 0.06}] [expr {$ring_right + 0.41}] [expr {$ring_top + 0.35}]

# -----------------------------------------------------------------------------
# ring_arm
# -----------------------------------------------------------------------------

# One stage with its three tap buffers and its two banks, drawn once and
# placed four times around the centre of the ring, each turned by a
# quarter, so that every hop and every node is a rotated copy of the
# others. The stage's inputs and outputs leave in metal4 towards the
# centre (y < 0). The taps stand in a column above the stage, between the
# two node lines, and the banks flank the column, n on the left, p on the
# right, so each line rises straight past the taps and the bank's strap.

begin ring_arm
set column_y   21.4
set tap_pitch  13.25
set band_y     41.0
set band_x     6.0
set edge_y     -0.6
set out_x      0.895
set line_x     4.05
set in_x       1.6
set stack_y    10.5
set pin_y      8.025
set vbn_x      -2.3
set vdd_x      2.3
set vss_x      3.1

place cml_stage 0 0
foreach k {0 1 2} {
    place tap_buffer 3.8 [expr {$column_y + $k * $tap_pitch}] h
}
place band_cell $band_x $band_y
place band_cell -$band_x $band_y h

# Stage pins to metal4
foreach side {-1 1} {
    via123 [expr {$side * $out_x}] $stack_y
    rect m1 [expr {$side * 0.4}] [expr {$pin_y - 0.115}] [expr {$side * $in_x}] [expr {$pin_y + 0.115}]
    via123 [expr {$side * $in_x}] $pin_y
    rect m4 [expr {$side * $in_x - 0.15}] $edge_y [expr {$side * $in_x + 0.15}] $pin_y
}

# Node lines, 8.1 um apart from the output stack, up to the top tap
set top_pin [expr {$column_y + 2 * $tap_pitch + 4.075}]
foreach side {-1 1} {
    set x [expr {$side * $out_x}]
    set line [expr {$side * $line_x}]
    rect m4 [expr {min($x, $line) - 0.15}] [expr {$stack_y - 0.15}] [expr {max($x, $line) + 0.15}] [expr {$stack_y + 0.15}]
    rect m4 [expr {$line - 0.15}] $edge_y [expr {$line + 0.15}] [expr {$top_pin + 0.15}]
    set strap [expr {$side * ($band_x + 0.6)}]
    rect m4 [expr {min($line, $strap) - 0.15}] [expr {$band_y - 0.15}] [expr {max($line, $strap) + 0.15}] [expr {$band_y + 0.15}]
    via123 $strap $band_y
}

# Tap inputs by stubs
foreach k {0 1 2} {
    set y [expr {$column_y + $k * $tap_pitch + 4.075}]
    foreach side {-1 1} {
        via123 [expr {$side * 1.2}] $y
        rect m4 [expr {min($side * 1.2, $side * $line_x) - 0.15}] [expr {$y - 0.15}] [expr {max($side * 1.2, $side * $line_x) + 0.15}] [expr {$y + 0.15}]
    }
}

# Column supplies and vbn in metal3, on the taps' rails
set column_top [expr {$column_y + 2 * $tap_pitch}]
foreach k {0 1 2} {
    set y [expr {$column_y + $k * $tap_pitch}]
    via12 $vss_x [expr {$y + 0.205}]
    via12 $vbn_x [expr {$y + 3.275}]
    via12 $vdd_x [expr {$y + 12.6}]
}
rect m3 [expr {$vdd_x - 0.15}] 20.745 [expr {$vdd_x + 0.15}] [expr {$column_top + 12.6}]
rect m3 [expr {$vss_x - 0.15}] 20.0 [expr {$vss_x + 0.15}] [expr {$column_y + 0.205}]
rect m3 [expr {$vbn_x - 0.15}] 20.8 [expr {$vbn_x + 0.15}] [expr {$column_top + 3.275}]

# Supply straps, VDD on the left and VSS on the right, below the banks
set strap_x 14.0
set strap_top 21.0
rect m2 [expr {-$strap_x - 0.4}] 0 [expr {-$strap_x + 0.4}] $strap_top
rect m2 [expr {$strap_x - 0.4}] 0 [expr {$strap_x + 0.4}] $strap_top
rect m1 11.6 0.06 [expr {$strap_x + 0.4}] 0.35
via1 $strap_x 0.205
rect m1 [expr {-$strap_x - 0.4}] 20.545 $vdd_x 20.945
via1 -$strap_x 20.745
via12 $vdd_x 20.745
via2 $vss_x 20.0
rect m2 $vss_x 19.84 [expr {$strap_x + 0.4}] 20.16
pin VDD m2 [expr {-$strap_x - 0.4}] 0 [expr {-$strap_x + 0.4}] 0.5
pin VSS m2 [expr {$strap_x - 0.4}] 0 [expr {$strap_x + 0.4}] 0.5

# Banks' VDD taps and VSS rails across the column, at their inner ends
set bank_end [expr {$band_x - 0.85}]
foreach {net y x} [list VDD $band_y $vdd_x VSS [expr {$band_y + 5.105}] $vss_x] {
    rect m2 -$bank_end [expr {$y - 0.16}] $bank_end [expr {$y + 0.16}]
    via1 -$bank_end $y
    via1 $bank_end $y
    via2 $x $y
}

# Bias lines to the edge: vbn on the left, which also feeds the taps,
# vfine and vlatch on the right
set edge_vbn -10.6
rect m1 $edge_vbn 3.16 -8.865 3.39
via12 $edge_vbn 3.275
rect m3 [expr {$edge_vbn - 0.15}] $edge_y [expr {$edge_vbn + 0.15}] 20.95
rect m3 [expr {$edge_vbn - 0.15}] 20.65 [expr {$vbn_x + 0.15}] 20.95
foreach {net x y pin_x} {vfine 12.3 3.275 10.3 vlatch 13.05 7.075 7.735} {
    via1 $pin_x $y
    rect m2 $pin_x [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    via2 $x $y
    rect m3 [expr {$x - 0.15}] $edge_y [expr {$x + 0.15}] $y
    pin $net m3 [expr {$x - 0.15}] $edge_y [expr {$x + 0.15}] [expr {$edge_y + 0.3}]
}
pin vbn m3 [expr {$edge_vbn - 0.15}] $edge_y [expr {$edge_vbn + 0.15}] [expr {$edge_y + 0.3}]
foreach {name x} [list inp -$in_x outn -$line_x outp $line_x inn $in_x] {
    pin $name m4 [expr {$x - 0.15}] $edge_y [expr {$x + 0.15}] [expr {$edge_y + 0.3}]
}

# -----------------------------------------------------------------------------
# dco_ring
# -----------------------------------------------------------------------------

# Stage k's arm is turned clockwise by k quarters about the centre, so the
# ring runs N, E, S, W. In the centre square every node goes from its
# stage's line (metal4 from N and S, metal3 from E and W) to the next
# stage's input line and turns once. The arms stand off the centre by
# offset across their axis, so that no two parallel lines meet, and each
# node's vertical part runs on past its corner until every node in the
# square has the length of the longest.

begin dco_ring
set reach  12.6
set offset 2.0
set arm_edge -0.6

# Global point of a point of arm k
proc arm_point {k x y} {
    global reach offset
    switch $k {
        0 { return [list [expr {$offset + $x}] [expr {$reach + $y}]] }
        1 { return [list [expr {$reach + $y}] [expr {-$offset - $x}]] }
        2 { return [list [expr {-$offset - $x}] [expr {-$reach - $y}]] }
        3 { return [list [expr {-$reach - $y}] [expr {$offset + $x}]] }
    }
}

foreach k {0 1 2 3} orient {0 90 180 270} {
    lassign [arm_point $k 0 0] x y
    place ring_arm $x $y $orient
}

# Hops: from, to, output line, input line, node name. An input line at
# -in_x is inp, so the last hop, p3 to inn, closes the ring inverted.
set hops {}
foreach k {0 1 2} {
    set next [expr {$k + 1}]
    lappend hops $k $next $line_x -$in_x p$k $k $next -$line_x $in_x n$k
}
lappend hops 3 0 $line_x $in_x p3 3 0 -$line_x -$in_x n3

set longest 0
foreach {from to out in name} $hops {
    set vertical [expr {$from % 2 == 0 ? $from : $to}]
    set a [arm_point $from $out $arm_edge]
    set b [arm_point $to $in $arm_edge]
    if {$from % 2 == 0} {
        set corner [list [lindex $a 0] [lindex $b 1]]
    } else {
        set corner [list [lindex $b 0] [lindex $a 1]]
    }
    set length [expr {abs([lindex $a 0] - [lindex $corner 0]) + abs([lindex $a 1] - [lindex $corner 1]) \
                    + abs([lindex $b 0] - [lindex $corner 0]) + abs([lindex $b 1] - [lindex $corner 1])}]
    set longest [expr {max($longest, $length)}]
    set paths($name) [list $a $b $corner $length]
}

foreach name [lsort [array names paths]] {
    lassign $paths($name) a b corner length
    lassign $corner cx cy
    set stub [expr {$longest - $length}]
    foreach end [list $a $b] {
        lassign $end ex ey
        if {$ex == $cx} {
            # Vertical part in metal4, run on past the corner by the stub
            set far [expr {$cy + ($cy < $ey ? -$stub : $stub)}]
            rect m4 [expr {$cx - 0.15}] [expr {min($ey, $far)}] [expr {$cx + 0.15}] [expr {max($ey, $far)}]
        } else {
            # Horizontal part in metal3, up from the arm's metal4, which
            # runs on by 0.8 um on the outputs so that neighbouring vias
            # are staggered
            set inward [expr {$ex < $cx ? 1 : -1}]
            set vx [expr {$end eq $a ? $ex + $inward * 0.8 : $ex}]
            rect m4 [expr {min($ex, $vx)}] [expr {$ey - 0.15}] [expr {max($ex, $vx)}] [expr {$ey + 0.15}]
            via3 $vx $ey
            rect m3 [expr {min($vx, $cx)}] [expr {$cy - 0.15}] [expr {max($vx, $cx)}] [expr {$cy + 0.15}]
        }
    }
    via3 $cx $cy
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    label $name c m4
}
puts "hops: longest $longest um in the centre square"

# Guard ring on VSS around the four arms
set ring_half [expr {$reach + 66.5}]
guard -$ring_half -$ring_half $ring_half $ring_half

# -----------------------------------------------------------------------------
# dco_core
# -----------------------------------------------------------------------------

# dco_ring sits at the origin inside its guard ring. Outside it run, from
# the inside: the six band bits in metal2 squares, the VSS ring in metal4,
# the VDD ring in metal5, and the band drivers to the north. The DAC array sits below,
# east of the south arm's taps. Every corner between two arms joins the
# access tracks of its two banks, and the corner channels carry the
# supplies in to the arms' straps and the bias lines out to the DAC.

begin dco_core
set bank_end    [expr {2.0 + 6.0 + $plane_right}]
set bank_axis   [expr {$reach + 41.0}]
set band_tracks {b0n -5.215 b1n -4.515 b2n -3.1 b3n -3.815 b4n 4.2 b5n 3.5}
set bus_first   81.0
set bus_pitch   0.7

place dco_ring 0 0

# Point (x, y) of the north-east corner turned clockwise by c quarters
proc turn {c x y} {
    for {set i 0} {$i < $c} {incr i} {
        lassign [list $y [expr {-$x}]] x y
    }
    return [list $x $y]
}

proc turned {c layer x0 y0 x1 y1} {
    rect $layer {*}[turn $c $x0 $y0] {*}[turn $c $x1 $y1]
}

# Vias with the least metal around them, where tracks pass at 0.7 um
proc via2_slim {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect v2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_slim {x y} {
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect v3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Square of the given half-size about the origin
proc square_ring {layer half width} {
    set a [expr {$half + $width / 2}]
    set b [expr {$half - $width / 2}]
    rect $layer -$a -$a $a -$b
    rect $layer -$a $b $a $a
    rect $layer -$a -$a -$b $a
    rect $layer $b -$a $a $a
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect v4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# -----------------------------------------------------------------------------
# Band bits
# -----------------------------------------------------------------------------

# In each corner the tracks of the two banks meet in nested L shapes in
# metal4, and each bend rises in metal3 to its own square of the bus.
set k 0
foreach {gate t} $band_tracks {
    set bus($gate) [expr {$bus_first + $k * $bus_pitch}]
    incr k
}
foreach c {0 1 2 3} {
    foreach {gate t} $band_tracks {
        set across [expr {$bank_axis + $t}]
        turned $c m4 [expr {$bank_end - 0.3}] [expr {$across - 0.15}] [expr {$across + 0.15}] [expr {$across + 0.15}]
        turned $c m4 [expr {$across - 0.15}] [expr {$bank_end - 4.0 - 0.3}] [expr {$across + 0.15}] [expr {$across + 0.15}]
        via3_slim {*}[turn $c $across $across]
        turned $c m3 [expr {$across - 0.15}] $across [expr {$across + 0.15}] $bus($gate)
        via2_slim {*}[turn $c $across $bus($gate)]
    }
}
foreach {gate t} $band_tracks {
    square_ring m2 $bus($gate) 0.3
}

# Drivers, one inverter a bit in a row north of the supply rings, inputs
# up to the top edge in metal2, outputs down to the bus in metal3
set driver_y    97.0
set driver_x0  -70.0
set top_edge   [expr {$driver_y + 8.0}]
set drivers {
    b0n b0 0.84 0.42
    b1n b1 0.84 0.42
    b2n b2 0.84 0.42
    b3n b3 0.84 0.42
    b4n b4 1.68 0.84
    b5n b5 1.68 0.84
}
set n_y [expr {$driver_y + 1.4}]
set p_y [expr {$driver_y + 4.2}]
set k 0
foreach {gate input p_width n_width} $drivers {
    set x [expr {$driver_x0 + 3.0 * $k}]
    lassign [mos nfet_01v8 $x $n_y w $n_width l 0.15 topc 1 botc 0] channel n_pads
    lassign [mos pfet_01v8 $x $p_y w $p_width l 0.15 topc 0 botc 1] channel p_pads
    lassign $n_pads x0 y0 x1 y1
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
    set gate_low $y0
    lassign $p_pads x0 y0 x1 y1
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
    rect m1 [expr {$x - 0.115}] $gate_low [expr {$x + 0.115}] $y1
    set in_y [expr {$driver_y + 2.6}]
    rect m1 [expr {$x - 0.6}] [expr {$in_y - 0.115}] $x [expr {$in_y + 0.115}]
    via1 [expr {$x - 0.6}] $in_y
    rect m2 [expr {$x - 0.74}] $in_y [expr {$x - 0.46}] $top_edge
    pin $input m2 [expr {$x - 0.74}] [expr {$top_edge - 0.5}] [expr {$x - 0.46}] $top_edge

    # Sources to the rails, drains joined in metal2 and down to the bus
    rect m1 [expr {$x - 0.335}] [expr {$driver_y + 0.2}] [expr {$x - 0.105}] $n_y
    rect m1 [expr {$x - 0.335}] $p_y [expr {$x - 0.105}] [expr {$driver_y + 5.8}]
    set out_x [expr {$x + 0.22}]
    via1 $out_x $n_y
    via1 $out_x $p_y
    rect m2 [expr {$out_x - 0.14}] $n_y [expr {$out_x + 0.14}] $p_y
    via2 $out_x $n_y
    rect m3 [expr {$out_x - 0.15}] $bus($gate) [expr {$out_x + 0.15}] $n_y
    via2_slim $out_x $bus($gate)
    incr k
}
set row_left  [expr {$driver_x0 - 1.6}]
set row_right [expr {$driver_x0 + 3.0 * 5 + 1.6}]
ptap $row_left $row_right $driver_y
rect nwell [expr {$row_left - 0.2}] [expr {$driver_y + 2.5}] [expr {$row_right + 0.2}] [expr {$driver_y + 6.3}]
ntap $row_left $row_right [expr {$driver_y + 5.6}]

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------

# VSS is a metal4 ring 3.6 um wide and VDD a metal5 ring 3 um wide, each
# above the core's 5 mA at 1.5 and 2.3 mA/um. The kit gives no current
# rule, so these are its maintainers' estimates for its aluminium. In each
# corner channel one arm's VSS strap and the next arm's VDD strap are fed
# in metal5.
set vss_ring 88.0
set vdd_ring 92.6
square_ring m4 $vss_ring 3.6
square_ring m5 $vdd_ring 3.0
pin VSS m4 [expr {-$vss_ring - 1.8}] [expr {$vss_ring - 1.8}] [expr {-$vss_ring + 1.8}] [expr {$vss_ring + 1.8}]
pin VDD m5 [expr {-$vdd_ring - 1.5}] [expr {$vdd_ring - 1.5}] [expr {-$vdd_ring + 1.5}] [expr {$vdd_ring + 1.5}]

proc stack24 {x y} {
    via2 $x $y
    via3 $x $y
    via4 $x $y
}
foreach c {0 1 2 3} {
    stack24 {*}[turn $c 16.0 28.0]
    turned $c m5 15.2 27.2 35.8 28.8
    turned $c m5 34.2 27.2 35.8 [expr {$vss_ring + 0.8}]
    via4 {*}[turn $c 35.0 $vss_ring]
    stack24 {*}[turn $c 28.0 12.0]
    turned $c m5 27.2 11.2 39.0 12.8
    turned $c m5 37.4 11.2 39.0 $vdd_ring
}

# Drivers' rails to the rings
set x [expr {$row_left + 0.6}]
via1 $x [expr {$driver_y + 0.205}]
via2 $x [expr {$driver_y + 0.205}]
via3 $x [expr {$driver_y + 0.205}]
rect m4 [expr {$x - 0.6}] $vss_ring [expr {$x + 0.6}] [expr {$driver_y + 0.455}]
set x [expr {$row_right - 1.0}]
via1 $x [expr {$driver_y + 5.805}]
via2 $x [expr {$driver_y + 5.805}]
via3 $x [expr {$driver_y + 5.805}]
via4 $x [expr {$driver_y + 5.805}]
rect m5 [expr {$x - 0.8}] $vdd_ring [expr {$x + 0.8}] [expr {$driver_y + 5.805}]

# -----------------------------------------------------------------------------
# Bias lines
# -----------------------------------------------------------------------------

# Each arm's vbn, vfine and vlatch end at its inner edge. Three metal1
# squares in the centre join them, under the hops, and each line reaches
# its square by a short spur in metal2.
proc arm_rect {k layer x0 y0 x1 y1} {
    rect $layer {*}[arm_point $k $x0 $y0] {*}[arm_point $k $x1 $y1]
}

# net, half-size of its square, x of its line in the arm
set bias_lines {
    vbn    11.9 -10.6
    vfine  11.1  12.3
    vlatch 10.3  13.05
}
foreach {net half x} $bias_lines {
    square_ring m1 $half 0.3
    set y [expr {$half - $reach}]
    foreach k {0 1 2 3} {
        arm_rect $k m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $arm_edge
        via2 {*}[arm_point $k $x $y]
        if {$net eq "vbn"} {
            via1 {*}[arm_point $k $x $y]
            continue
        }
        set corner [expr {$half - $offset}]
        arm_rect $k m2 $corner [expr {$y - 0.16}] $x [expr {$y + 0.16}]
        via1 {*}[arm_point $k $corner $y]
    }
}

# vbn leaves through the north-west channel to the top edge
set vbn_x -34.0
via3 {*}[arm_point 0 -10.6 4.9]
rect m4 $vbn_x 17.35 -8.6 17.65
via3 $vbn_x 17.5
rect m3 [expr {$vbn_x - 0.15}] 17.5 [expr {$vbn_x + 0.15}] $top_edge
pin vbn m3 [expr {$vbn_x - 0.15}] [expr {$top_edge - 0.5}] [expr {$vbn_x + 0.15}] $top_edge

# vfine and vlatch leave the east arm's lines through the south-east
# channel and drop in metal3 past the bank joins to the DAC array below
set dac_x     54.0
set dac_top   -97.5
set west_edge -105.0
set dac_y   [expr {$dac_top - 89.56}]
place dac_array $dac_x $dac_y

# net, point on the arm's line, down x, turn y, drop x, run y, pin x
set escapes [list \
    vfine  12.3  0.7 13.3 -37.3 33.0 -95.6 [expr {$dac_x + 32.1}] \
    vlatch 13.05 1.5 14.1 -36.5 33.8 -94.8 [expr {$dac_x + 32.9}]]
foreach {net line_x line_y down turn drop run pin_x} $escapes {
    lassign [arm_point 1 $line_x $line_y] x0 y0
    via3_slim $x0 $y0
    rect m4 [expr {$down - 0.15}] $turn [expr {$down + 0.15}] $y0
    rect m4 [expr {$down - 0.15}] [expr {$turn - 0.15}] $drop [expr {$turn + 0.15}]
    via3 $drop $turn
    rect m3 [expr {$drop - 0.15}] $run [expr {$drop + 0.15}] $turn
    via3 $drop $run
    rect m4 $drop [expr {$run - 0.15}] [expr {$pin_x + 0.25}] [expr {$run + 0.15}]
    rect m4 [expr {$pin_x - 0.25}] $dac_top [expr {$pin_x + 0.25}] $run
    box values [expr {$drop - 0.15}]um [expr {$run + 1.0}]um [expr {$drop + 0.15}]um [expr {$run + 1.3}]um
    label $net c m3
}

# DAC inputs along its top edge, east to the edge in metal3 under the
# vfine and vlatch drops
set east_edge [expr {$dac_x + 52.835}]
foreach {net x y} [list en [expr {$dac_x - 21.7}] [expr {$dac_top + 1.15}] vbd $dac_x [expr {$dac_top + 0.4}]] {
    rect m4 [expr {$x - 0.25}] $dac_top [expr {$x + 0.25}] $y
    via3 $x $y
    rect m3 $x [expr {$y - 0.15}] $east_edge [expr {$y + 0.15}]
    pin $net m3 [expr {$east_edge - 0.5}] [expr {$y - 0.15}] $east_edge [expr {$y + 0.15}]
}
set dac_bottom [expr {$dac_y - 69.8}]
foreach {net x} {f0 2.2 f1 3.0 f2 5.4 f3 7.8 f4 12.7 f5 24.7 f6 48.7} {
    set x [expr {$dac_x + $x}]
    rect m4 [expr {$x - 0.25}] $dac_bottom [expr {$x + 0.25}] [expr {$dac_bottom + 0.5}]
    pin $net m4 [expr {$x - 0.25}] $dac_bottom [expr {$x + 0.25}] [expr {$dac_bottom + 0.5}]
}
set x [expr {$dac_x - 49.0}]
rect m2 [expr {$x - 0.16}] $dac_top [expr {$x + 0.16}] [expr {$dac_top + 2.5}]
stack24 $x [expr {$dac_top + 2.1}]
rect m5 [expr {$x - 0.8}] [expr {$dac_top + 2.1}] [expr {$x + 0.8}] -$vdd_ring
set x [expr {$dac_x + 46.0}]
rect m1 [expr {$x - 0.4}] [expr {$dac_top - 1.24}] [expr {$x + 0.4}] [expr {$dac_top - 0.1}]
via1 $x [expr {$dac_top - 0.45}]
via2 $x [expr {$dac_top - 0.45}]
via3 $x [expr {$dac_top - 0.45}]
rect m4 [expr {$x - 0.6}] [expr {$dac_top - 0.7}] [expr {$x + 0.6}] -$vss_ring

# -----------------------------------------------------------------------------
# Tap outputs
# -----------------------------------------------------------------------------

# The outputs leave each arm up the tap column between the node lines:
# the top tap's in metal2, the middle tap's in metal3 and the bottom
# tap's in metal4, which pass the taps above them clear of their input
# stubs. Above the column each pair turns to metal3 and runs straight to
# the edge of the core. The pair that ran longest together in the column
# goes outermost, 5.6 um apart.
set edge_distance [list 105.0 105.0 0.0 [expr {-$west_edge}]]

# arm, tap from the bottom, outp, outn
set outputs {
    0 2 tap0  tap4
    0 1 cka_p cka_n
    0 0 ckb_p ckb_n
    1 2 tap1  tap5
    2 2 tap2  tap6
    3 2 tap3  tap7
}
foreach {k position outp outn} $outputs {
    set tap_y [expr {$column_y + $position * $tap_pitch}]
    set out_y [expr {$tap_y + 7.25}]
    set edge [expr {[lindex $edge_distance $k] - $reach}]
    foreach side {-1 1} name [list $outp $outn] {
        set out [expr {$side * 0.77}]
        switch $position {
            2 {
                set lane [expr {$side * ($k == 0 ? 0.5 : 2.8)}]
                via1 {*}[arm_point $k $out $out_y]
                arm_rect $k m2 [expr {$out - 0.14}] $out_y [expr {$out + 0.14}] 63.5
                arm_rect $k m2 [expr {$lane - $side * 0.185}] 63.315 [expr {$out + $side * 0.14}] 63.685
                via2_slim {*}[arm_point $k $lane 63.5]
                set start 63.5
            }
            1 {
                set lane [expr {$side * 1.6}]
                set run [expr {$side * 0.35}]
                via12 {*}[arm_point $k $out $out_y]
                arm_rect $k m3 [expr {$run - $side * 0.15}] [expr {$out_y - 0.25}] $out [expr {$out_y + 0.25}]
                arm_rect $k m3 [expr {$run - 0.15}] $out_y [expr {$run + 0.15}] 61.5
                arm_rect $k m3 [expr {$run - $side * 0.15}] 61.35 [expr {$lane + $side * 0.15}] 61.65
                set start 61.5
            }
            0 {
                set lane [expr {$side * 2.8}]
                set run [expr {$side * 0.325}]
                via123 {*}[arm_point $k $out $out_y]
                arm_rect $k m4 [expr {$run - $side * 0.15}] [expr {$out_y - 0.25}] $out [expr {$out_y + 0.25}]
                arm_rect $k m4 [expr {$run - 0.15}] $out_y [expr {$run + 0.15}] 62.5
                arm_rect $k m4 [expr {$run - $side * 0.15}] 62.35 [expr {$lane + $side * 0.15}] 62.65
                arm_rect $k m4 [expr {$lane - 0.15}] 62.5 [expr {$lane + 0.15}] 64.5
                via3_slim {*}[arm_point $k $lane 64.5]
                set start 64.5
            }
        }
        if {$k != 2} {
            arm_rect $k m3 [expr {$lane - 0.15}] $start [expr {$lane + 0.15}] $edge
            lassign [arm_point $k [expr {$lane - 0.15}] [expr {$edge - 0.5}]] x0 y0
            lassign [arm_point $k [expr {$lane + 0.15}] $edge] x1 y1
            pin $name m3 [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
            continue
        }

        # The south taps turn west above the DAC array
        set turn [expr {$side > 0 ? 96.5 : 99.5}]
        arm_rect $k m3 [expr {$lane - 0.15}] $start [expr {$lane + 0.15}] [expr {$turn - $reach + 0.15}]
        lassign [arm_point $k $lane 0] x y
        rect m3 $west_edge [expr {-$turn - 0.15}] [expr {$x + 0.15}] [expr {-$turn + 0.15}]
        pin $name m3 $west_edge [expr {-$turn - 0.15}] [expr {$west_edge + 0.5}] [expr {-$turn + 0.15}]
    }
}

cellname delete (UNNAMED)
writeall force
quit -noprompt
