# Schematic template of the sapuf family, written out by gen/cdl.tcl.

source [file join [file dirname [info script]] device.cdl.tcl]

# The rcsff sense amplifier with N5 and N6 on VPWR and no data inverter. In
# each NAND of the slave the nfet gated by P (PB) sits next to VGND and the
# one gated by Q_N (Q) next to the output.
proc cdl::sapuf {cell} {
    set ports {CLK VGND VNB VPB VPWR Q Q_N}

    # name  size  drain gate source body
    set devices {
        P1    p1    {P    CLK  VPWR VPB}
        P2    p2    {PB   CLK  VPWR VPB}
        P3    p3    {P    PB   VPWR VPB}
        P4    p4    {PB   P    VPWR VPB}
        N3    n3    {P    PB   X    VNB}
        N4    n4    {PB   P    Y    VNB}
        N5    n5    {X    VPWR S    VNB}
        N6    n6    {Y    VPWR S    VNB}
        N1    n1    {S    CLK  VGND VNB}
        N2    n2    {X    VPWR Y    VNB}
        NA1   na1   {Q    Q_N  QA   VNB}
        NA2   na2   {QA   P    VGND VNB}
        PA1   pa1   {Q    P    VPWR VPB}
        PA2   pa2   {Q    Q_N  VPWR VPB}
        NB1   nb1   {Q_N  Q    QB   VNB}
        NB2   nb2   {QB   PB   VGND VNB}
        PB1   pb1   {Q_N  PB   VPWR VPB}
        PB2   pb2   {Q_N  Q    VPWR VPB}
    }

    return [cdl::subckt $cell $ports $devices]
}
