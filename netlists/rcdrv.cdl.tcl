# Schematic template of the type-A clock driver, written out by gen/cdl.tcl.

source [file join [file dirname [info script]] device.cdl.tcl]

proc cdl::rcdrv {cell} {
    set ports {A VGND VNB VPB VPWR X}

    # name  size  drain gate source body
    set devices {
        NA    input_n         {AN   A    VGND VNB}
        PA    input_p         {AN   A    VPWR VPB}
        NG    gate_n          {G    AN   VGND VNB}
        PG    gate_p          {G    AN   VPWR VPB}
        NF    follower        {VPWR G    X    VNB}
        NPD   pulldown        {X    AN   VGND VNB}
        NBT   bleeder_top     {X    X    M    VNB}
        NBB   bleeder_bottom  {M    X    VGND VNB}
    }

    return [cdl::subckt $cell $ports $devices]
}
