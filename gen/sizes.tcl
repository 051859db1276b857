# Device sizes of every cell, in um. Read by the layout generator, the CDL
# templates and the model-bin test, and by nothing that draws geometry twice.
#
# A device is a dict: model, w (total width), l, and nf where the layout
# splits it into fingers. The CDL writes one device of the total width.

namespace eval sizes {
    variable cells [dict create]
}

# rcsff_1
# P1/P2 are hvt and long for low leakage with CLK held at the reduced level.
# pfet_01v8_hvt at w = 0.42 fails BSIM parameter checks at ss for l = 0.45
# to 0.6 and gives nonsense currents at l = 0.35 to 0.4, so every pull-up is
# drawn at w = 0.55, which simulates cleanly at all three corners.
# Every nfet is lvt. In the sense amplifier that gives N1 its overdrive at
# ss_n40C_1v60 and lets the input pair outweigh the latch's offset there;
# the inverter and the slave follow because lvtn runs the whole row (see
# gen/rcsff.tcl). N1 is drawn as two tall fingers; doc/rcsff.rst has the
# study.
dict set sizes::cells rcsff_1 {
    p1   {model pfet_01v8_hvt w 0.55 l 0.35 nf 1}
    p2   {model pfet_01v8_hvt w 0.55 l 0.35 nf 1}
    p3   {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    p4   {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    n1   {model nfet_01v8_lvt w 1.90 l 0.15 nf 2}
    n2   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    n3   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    n4   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    n5   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    n6   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    ninv {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    pinv {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    na1  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    na2  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    nb1  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    nb2  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    pa1  {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    pa2  {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    pb1  {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    pb2  {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
}

# sapuf_1: the rcsff_1 sense amplifier with both inputs on VPWR, no data
# inverter and the slave's stacks swapped, so that the nfet gated by P (PB)
# sits next to VGND and its channel does not follow Q. N2 equalises X and Y
# between decisions and may be strong, because a PUF bit has no D to steer.
# It is one finger of 0.84 um, two short fingers' width, on the cell's centre
# line: two fingers cannot be mirrored without X and Y changing sides.
dict set sizes::cells sapuf_1 {
    p1   {model pfet_01v8_hvt w 0.55 l 0.35 nf 1}
    p2   {model pfet_01v8_hvt w 0.55 l 0.35 nf 1}
    p3   {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    p4   {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    n1   {model nfet_01v8_lvt w 1.90 l 0.15 nf 2}
    n2   {model nfet_01v8_lvt w 0.84 l 0.15 nf 1}
    n3   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    n4   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    n5   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    n6   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    na1  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    na2  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    nb1  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    nb2  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    pa1  {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    pa2  {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    pb1  {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    pb2  {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
}

# Type-A clock driver. In the Vth' study the follower's gate is at VPWR, so
# with its drain on VPWR it works as a diode at the bleeder current; for n = 2
# the diode-connected drop device sits between the follower's source and X.
# The series devices are lvt, which the rcsff_1 study chose for the higher
# clock level.
# rcdrv_a1_4 is drawn: lvtn runs the whole n row, so every nfet is lvt. The
# bleeder is two nfets of 3.3 um in series with their gates on X; one device
# of the same total length would carry the same current, but the two halves
# stack on one poly in the layout. They draw 1.0 to 3.4 uA at vclk over the
# three corners.
dict set sizes::cells rcdrv_a1_4 {
    follower {model nfet_01v8_lvt w 4.00 l 0.15 nf 4}
    bleed_ua 1.0
    pulldown {model nfet_01v8_lvt w 1.00 l 0.15 nf 1}
    input_n  {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    input_p  {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    gate_n   {model nfet_01v8_lvt w 0.42 l 0.15 nf 1}
    gate_p   {model pfet_01v8_hvt w 0.55 l 0.15 nf 1}
    bleeder_top    {model nfet_01v8_lvt w 0.42 l 3.3 nf 1}
    bleeder_bottom {model nfet_01v8_lvt w 0.42 l 3.3 nf 1}
}
dict set sizes::cells rcdrv_a2_4 {
    follower {model nfet_01v8_lvt w 4.00 l 0.15 nf 4}
    drop     {model nfet_01v8_lvt w 4.00 l 0.15 nf 4}
    bleed_ua 1.0
}

proc sizes::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "sizes: no cell '$name' in gen/sizes.tcl"
    }
    return [dict get $cells $name]
}

proc sizes::device {cell dev} {
    set table [sizes::cell $cell]
    if {![dict exists $table $dev]} {
        error "sizes: cell '$cell' has no device '$dev'"
    }
    return [dict get $table $dev]
}
