# Schematic template of the RCSFF family, written out by gen/cdl.tcl.

source [file join [file dirname [info script]] device.cdl.tcl]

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

    return [cdl::subckt $cell $ports $devices]
}
