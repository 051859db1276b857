# Schematic template of the RCSFF family, written out by gen/cdl.tcl.

namespace eval cdl {}

# A drive strength changes only the sizes of the slave latch (NA*, NB*, PA*,
# PB*), so every rcsff cell shares this device list.
proc cdl::rcsff {cell} {
    set ports {CLK D VGND VNB VPB VPWR Q Q_N}

    # name  size  drain gate source body
    set devices {
        P1    p1    {P    CLK  VPWR VPB}
        P2    p2    {PB   CLK  VPWR VPB}
        P3    p3    {P    PB   VPWR VPB}
        P4    p4    {PB   P    VPWR VPB}
        N3    n3    {P    PB   X    VNB}
        N4    n4    {PB   P    Y    VNB}
        N5    n5    {X    D    S    VNB}
        N6    n6    {Y    DB   S    VNB}
        N1    n1    {S    CLK  VGND VNB}
        N2    n2    {X    VPWR Y    VNB}
        NINV  ninv  {DB   D    VGND VNB}
        PINV  pinv  {DB   D    VPWR VPB}
        NA1   na1   {Q    P    QA   VNB}
        NA2   na2   {QA   Q_N  VGND VNB}
        PA1   pa1   {Q    P    VPWR VPB}
        PA2   pa2   {Q    Q_N  VPWR VPB}
        NB1   nb1   {Q_N  PB   QB   VNB}
        NB2   nb2   {QB   Q    VGND VNB}
        PB1   pb1   {Q_N  PB   VPWR VPB}
        PB2   pb2   {Q_N  Q    VPWR VPB}
    }

    set text ".subckt $cell [join $ports]\n"
    foreach {name key terminals} $devices {
        append text [cdl::device $cell $name $key $terminals] "\n"
    }
    append text ".ends $cell\n"
    return $text
}

# One subcircuit call of the kit model at the total width. The layout splits
# a device into nf fingers, and LVS merges them back into this one device.
proc cdl::device {cell name key terminals} {
    set size [sizes::device $cell $key]
    foreach field {model w l} {
        if {![dict exists $size $field]} {
            error "cdl: $cell device '$key' has no $field in gen/sizes.tcl"
        }
    }
    set w [cdl::um $cell $key w [dict get $size w]]
    set l [cdl::um $cell $key l [dict get $size l]]
    return "X$name [join $terminals] sky130_fd_pr__[dict get $size model] w=$w l=$l"
}

proc cdl::um {cell key field value} {
    if {![regexp {^[0-9]*\.?[0-9]+$} $value] || $value == 0} {
        error "cdl: $cell device '$key' has $field '$value', not a positive length in um"
    }
    return [format %g $value]
}
