// Testbench of the rcdrv_a1_4 model: A toggled, X checked after each change
`timescale 1ns / 1ps
`default_nettype none

module rcdrv_a1_4_tb;
    reg A = 1'b0;
    wire X;
    reg [7:0] pattern = 8'b1011_0010;
    integer step;
    integer checks = 0;
    integer errors = 0;
    realtime input_time = 0.0;

`ifdef USE_POWER_PINS
    reg VPWR = 1'b1;
    reg VGND = 1'b0;
    reg VPB = 1'b1;
    reg VNB = 1'b0;
    rcdrv_a1_4 driver (.X(X), .A(A), .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
    rcdrv_a1_4 driver (.X(X), .A(A));
`endif

    // X edges after the last change of A, for the delay check of the test
    always @(A)
        input_time = $realtime;
    always @(X)
        $display("edge X %b %0.3f", X, $realtime - input_time);

    task expect_output(input expected);
        begin
            checks = checks + 1;
            if (X !== expected) begin
                errors = errors + 1;
                $display("FAIL at %0.3f ns: expected X %b, got %b", $realtime, expected, X);
            end
        end
    endtask

    // A takes each bit of the pattern, so it both rises and falls and also
    // holds its level for a step.
    initial begin
        #5 expect_output(1'b0);
        for (step = 0; step < 8; step = step + 1) begin
            A = pattern[step];
            #5 expect_output(pattern[step]);
        end
        $display("done: %0d checks, %0d errors", checks, errors);
        $finish;
    end
endmodule
