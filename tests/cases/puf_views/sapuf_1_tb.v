// Testbench of the sapuf_1 model: instances answering 1, 0 and the default x
`timescale 1ns / 1ps
`default_nettype none

module sapuf_1_tb;
    reg CLK = 1'b0;
    wire [2:0] Q;
    wire [2:0] Q_N;
    integer edge_count;
    integer checks = 0;
    integer errors = 0;
    realtime clock_time = 0.0;

`ifdef USE_POWER_PINS
    reg VPWR = 1'b1;
    reg VGND = 1'b0;
    reg VPB = 1'b1;
    reg VNB = 1'b0;
    sapuf_1 #(.ANSWER(1'b1)) one (.Q(Q[1]), .Q_N(Q_N[1]), .CLK(CLK),
                                  .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
    sapuf_1 #(.ANSWER(1'b0)) zero (.Q(Q[0]), .Q_N(Q_N[0]), .CLK(CLK),
                                   .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
    sapuf_1 unset (.Q(Q[2]), .Q_N(Q_N[2]), .CLK(CLK),
                   .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
    sapuf_1 #(.ANSWER(1'b1)) one (.Q(Q[1]), .Q_N(Q_N[1]), .CLK(CLK));
    sapuf_1 #(.ANSWER(1'b0)) zero (.Q(Q[0]), .Q_N(Q_N[0]), .CLK(CLK));
    sapuf_1 unset (.Q(Q[2]), .Q_N(Q_N[2]), .CLK(CLK));
`endif

    // Output edges after the last rising CLK, for the delay check of the test
    always @(posedge CLK)
        clock_time = $realtime;
    always @(Q[1])
        $display("edge one Q %b %0.3f", Q[1], $realtime - clock_time);
    always @(Q_N[1])
        $display("edge one Q_N %b %0.3f", Q_N[1], $realtime - clock_time);
    always @(Q[0])
        $display("edge zero Q %b %0.3f", Q[0], $realtime - clock_time);
    always @(Q_N[0])
        $display("edge zero Q_N %b %0.3f", Q_N[0], $realtime - clock_time);

    task expect_outputs(input [2:0] q, input [2:0] q_n);
        begin
            checks = checks + 1;
            if (Q !== q || Q_N !== q_n) begin
                errors = errors + 1;
                $display("FAIL at %0.3f ns: expected Q %b and Q_N %b, got %b and %b",
                         $realtime, q, q_n, Q, Q_N);
            end
        end
    endtask

    initial begin
        #1 expect_outputs(3'bxxx, 3'bxxx);

        for (edge_count = 0; edge_count < 3; edge_count = edge_count + 1) begin
            #4 CLK = 1'b1;
            #3 expect_outputs(3'bx10, 3'bx01);
            #2 CLK = 1'b0;
            #1 expect_outputs(3'bx10, 3'bx01);
        end

`ifdef USE_POWER_PINS
        // A lost supply forgets the answer, and the next edge brings it back.
        VPWR = 1'b0;
        #1 expect_outputs(3'bxxx, 3'bxxx);
        VPWR = 1'b1;
        #4 CLK = 1'b1;
        #3 expect_outputs(3'bx10, 3'bx01);
        CLK = 1'b0;
`endif
        #5;
        $display("done: %0d checks, %0d errors", checks, errors);
        $finish;
    end
endmodule

`default_nettype wire
