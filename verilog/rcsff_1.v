// rcsff_1 at tt_025C_1v80, written by char/verilog.tcl
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module rcsff_1 (
    Q,
    Q_N,
    CLK,
    D
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Q;
    output Q_N;
    input CLK;
    input D;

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

    reg IQ;
    reg notifier;
    wire powered;

    assign powered = (VPWR === 1'b1) && (VGND === 1'b0);

    initial IQ = 1'bx;

    always @(posedge CLK)
        IQ <= powered ? D : 1'bx;

    // A timing violation or a lost supply leaves the state unknown.
    always @(notifier)
        IQ <= 1'bx;

    always @(powered)
        if (!powered)
            IQ <= 1'bx;

    buf (Q, IQ);
    not (Q_N, IQ);

    specify
        (posedge CLK => (Q +: D)) = (0.3542, 0.3708);
        (posedge CLK => (Q_N -: D)) = (0.3759, 0.3521);
        $setuphold (posedge CLK &&& powered, posedge D, -0.0646, 0.1268, notifier);
        $setuphold (posedge CLK &&& powered, negedge D, -0.0416, 0.2042, notifier);
        $width (posedge CLK &&& powered, 0.2638, 0, notifier);
        $width (negedge CLK &&& powered, 0.6192, 0, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
