// sapuf_1 at tt_025C_1v80, written by char/verilog.tcl
`timescale 1ns / 1ps
`default_nettype none

`celldefine
module sapuf_1 (
    Q,
    Q_N,
    CLK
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

    parameter ANSWER = 1'bx;

    reg IQ;
    reg notifier;
    wire powered;

    assign powered = (VPWR === 1'b1) && (VGND === 1'b0);

    initial IQ = 1'bx;

    always @(posedge CLK)
        IQ <= powered ? ANSWER : 1'bx;

    // A timing violation or a lost supply leaves the state unknown.
    always @(notifier)
        IQ <= 1'bx;

    always @(powered)
        if (!powered)
            IQ <= 1'bx;

    buf (Q, IQ);
    not (Q_N, IQ);

    specify
        (posedge CLK => (Q +: ANSWER)) = (0.4934, 0.5617);
        (posedge CLK => (Q_N -: ANSWER)) = (0.5369, 0.5446);
        $width (posedge CLK &&& powered, 0.8342, 0, notifier);
        $width (negedge CLK &&& powered, 1.2372, 0, notifier);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
