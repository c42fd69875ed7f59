# -----------------------------------------------------------------------------
# dco_core.tcl    leaf cells of the DCO core in Magic
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

# Every coordinate below is in microns.
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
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

# A transistor with its diffusion centred on (x, y). The kit centres the
# cell on its bounding box, so gate contacts on one side only move the
# diffusion by 0.155 um away from them.
proc mos {type x y args} {
    set cell [device $type {*}$args]
    set parameters [cellname list property $cell parameters]
    set shift [expr {0.155 * ([dict get $parameters botc] - [dict get $parameters topc])}]
    place $cell $x [expr {$y - $shift}]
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

# Substrate tap strip with its metal1 rail, 0.41 high from y. Local
# interconnect and metal1 run to both ends, so abutted strips join.
proc ptap {x0 x1 y} {
    rect psd  $x0 $y $x1 [expr {$y + 0.41}]
    rect psc  [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
    rect li   $x0 [expr {$y + 0.12}] $x1 [expr {$y + 0.29}]
    rect mcon [expr {$x0 + 0.20}] [expr {$y + 0.12}] [expr {$x1 - 0.20}] [expr {$y + 0.29}]
    rect m1   $x0 [expr {$y + 0.06}] $x1 [expr {$y + 0.35}]
}

# N-well tap strip, the well itself drawn by the caller
proc ntap {x0 x1 y} {
    rect nsd  $x0 $y $x1 [expr {$y + 0.41}]
    rect nsc  [expr {$x0 + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y + 0.29}]
    rect li   $x0 [expr {$y + 0.12}] $x1 [expr {$y + 0.29}]
    rect mcon [expr {$x0 + 0.20}] [expr {$y + 0.12}] [expr {$x1 - 0.20}] [expr {$y + 0.29}]
    rect m1   $x0 [expr {$y + 0.06}] $x1 [expr {$y + 0.35}]
}

# Port label on metal already drawn
proc pin {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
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
set xc 3.8

ptap 0 7.6 0

# Tail source, five fingers
mos nfet_01v8 $xc 2.0 w 2 l 1 nf 5 topc 1 botc 0
foreach i {0 2 4} {
    set x [expr {$xc + ($i - 2.5) * 1.29}]
    rect m1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] 1.0
}
foreach i {1 3 5} {
    via1 [expr {$xc + ($i - 2.5) * 1.29}] 2.0
}
rect m2 [expr {$xc - 2.1}] 1.84 [expr {$xc + 3.39}] 2.16
rect m1 [expr {$xc - 3.06}] 3.16 [expr {$xc + 3.06}] 3.39
pin vbn m1 [expr {$xc - 3.06}] 3.16 [expr {$xc + 3.06}] 3.39

# Input pair
set yd 5.6
mos nfet_01v8 [expr {$xc - 0.55}] $yd w 2.5 l 0.15 topc 0 botc 1
mos nfet_01v8 [expr {$xc + 0.55}] $yd w 2.5 l 0.15 topc 0 botc 1
rect m1 [expr {$xc - 0.445}] [expr {$yd - 1.25}] [expr {$xc + 0.445}] [expr {$yd + 1.25}]
via1 $xc $yd
rect m2 [expr {$xc - 0.16}] 1.84 [expr {$xc + 0.16}] $yd
rect m1 [expr {$xc - 1.4}] [expr {$yd - 1.64}] [expr {$xc - 0.405}] [expr {$yd - 1.41}]
rect m1 [expr {$xc + 0.405}] [expr {$yd - 1.64}] [expr {$xc + 1.4}] [expr {$yd - 1.41}]
pin inp m1 [expr {$xc - 1.4}] [expr {$yd - 1.64}] [expr {$xc - 0.405}] [expr {$yd - 1.41}]
pin inn m1 [expr {$xc + 0.405}] [expr {$yd - 1.64}] [expr {$xc + 1.4}] [expr {$yd - 1.41}]

# Loads
set yr 10.2
set load [device res_xhigh_po_0p35 w 0.35 l 0.9]
foreach {x name} [list [expr {$xc - 0.77}] outn [expr {$xc + 0.77}] outp] {
    place $load $x $yr
    rect m1 [expr {$x - 0.125}] [expr {$yd + 1.0}] [expr {$x + 0.125}] [expr {$yr - 2.3}]
    pin $name m1 [expr {$x - 0.115}] [expr {$yd - 1.25}] [expr {$x + 0.115}] [expr {$yd + 1.25}]
}
rect m1 0.1 [expr {$yr + 2.2}] 7.5 [expr {$yr + 2.6}]
pin VDD m1 0.1 [expr {$yr + 2.2}] 7.5 [expr {$yr + 2.6}]
pin VSS m1 0.1 0.06 7.5 0.35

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
set xm [expr {$width / 2}]

# Rails
ptap 0 $width 0
rect nwell -0.18 -3.21 [expr {$width + 0.18}] -1.3
ntap 0 $width -3.03

# Inverter, one poly line through both devices
set gate 1.5
mos nfet_01v8 $gate -0.51 w 0.42 l 0.15 topc 0 botc 0
mos pfet_01v8 $gate -1.9 w 0.84 l 0.15 topc 0 botc 0
rect poly [expr {$gate - 0.075}] -1.4 [expr {$gate + 0.075}] -0.8
rect poly [expr {$gate - 0.765}] -1.265 $gate -0.935
rect pc   [expr {$gate - 0.685}] -1.185 [expr {$gate - 0.515}] -1.015
rect li   [expr {$gate - 0.765}] -1.185 [expr {$gate - 0.435}] -1.015
rect mcon [expr {$gate - 0.685}] -1.185 [expr {$gate - 0.515}] -1.015
rect m1   0.26 -1.215 [expr {$gate - 0.455}] -0.985
via1 0.42 -1.1
rect m1 [expr {$gate - 0.335}] -0.51 [expr {$gate - 0.105}] 0.2
rect m1 [expr {$gate - 0.335}] -2.8 [expr {$gate - 0.105}] -1.9
rect m1 [expr {$gate + 0.105}] -1.9 [expr {$gate + 0.335}] -0.51
rect m1 [expr {$gate + 0.105}] -1.26 2.76 -0.94
via1 2.58 -1.1

# Current source, its gate pads left and right
set c1 3.1
place [device nfet_01v8 w 0.42 l 4] $xm $c1 90
rect m1 [expr {$xm - 0.115}] 0.2 [expr {$xm - 0.115 + 0.23}] [expr {$c1 - 2.1}]
via12 [expr {$xm - 0.485}] $c1
rect m3 0 [expr {$c1 - 0.25}] $width [expr {$c1 + 0.25}]
pin vbd m3 0 [expr {$c1 - 0.25}] $width [expr {$c1 + 0.25}]

# Steering pair. The kit's gate contacts would sit 0.11 um from those of
# the mirrored neighbour, so each gate turns inwards to its own contact.
set ys 5.9
foreach {gate contact} [list 0.22 0.42 [expr {$width - 0.22}] [expr {$width - 0.42}]] {
    mos nfet_01v8 $gate $ys w 0.42 l 0.15 topc 0 botc 0
    rect poly [expr {$gate - 0.075}] [expr {$ys - 0.8}] [expr {$gate + 0.075}] [expr {$ys - 0.2}]
    rect poly [expr {min($gate - 0.075, $contact - 0.165)}] [expr {$ys - 1.085}] [expr {max($gate + 0.075, $contact + 0.165)}] [expr {$ys - 0.755}]
    rect pc   [expr {$contact - 0.085}] [expr {$ys - 1.005}] [expr {$contact + 0.085}] [expr {$ys - 0.835}]
    rect li   [expr {$contact - 0.165}] [expr {$ys - 1.005}] [expr {$contact + 0.165}] [expr {$ys - 0.835}]
    rect mcon [expr {$contact - 0.085}] [expr {$ys - 1.005}] [expr {$contact + 0.085}] [expr {$ys - 0.835}]
    via1 $contact [expr {$ys - 0.92}]
}

# Gates to the inverter
rect m2 0.28 -1.1 0.56 [expr {$ys - 0.92}]
rect m2 2.44 -1.1 2.72 [expr {$ys - 0.92}]
via2 0.42 1.9
via2 2.58 4.3
rect m3 0 1.65 $width 2.15
rect m3 0 4.05 $width 4.55
pin bit m3 0 1.65 $width 2.15

# Unit node
rect m1 0.325 [expr {$ys - 0.21}] 2.675 [expr {$ys + 0.21}]
rect m1 [expr {$xm - 0.115}] [expr {$c1 + 2.0}] [expr {$xm + 0.115}] $ys
via1 $xm $ys
rect m2 0 [expr {$ys - 0.16}] $width [expr {$ys + 0.16}]

# Outputs on the shared edges
rect m1 -0.115 $ys 0.115 [expr {$ys + 0.6}]
via1 0 [expr {$ys + 0.6}]
rect m2 0 [expr {$ys + 0.44}] $width [expr {$ys + 0.76}]
rect m1 [expr {$width - 0.115}] $ys [expr {$width + 0.115}] [expr {$ys + 1.2}]
via1 $width [expr {$ys + 1.2}]
rect m2 0 [expr {$ys + 1.04}] $width [expr {$ys + 1.36}]
pin out  m2 0 [expr {$ys + 0.44}] $width [expr {$ys + 0.76}]
pin dump m2 0 [expr {$ys + 1.04}] $width [expr {$ys + 1.36}]
pin VSS m1 0 0.06 $width 0.35
pin VDD m1 0 -2.97 $width -2.68

# Four units as a bit places them, for the abutment check
begin dac_cell_row
foreach {x orient} {0 0 6 h 6 0 12 h} {
    place dac_cell $x 0 $orient
}

writeall force
