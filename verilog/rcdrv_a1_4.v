// rcdrv_a1_4 at tt_025C_1v80, written by char/verilog.tcl
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module rcdrv_a1_4 (
    X,
    A
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output X;
    input A;

`ifdef USE_POWER_PINS
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif

    buf (X, A);

    specify
        (A => X) = (0.205, 0.1793);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
