// Testbench of the rcsff_1 model: D clocked through, Q and Q_N checked after each edge
`timescale 1ns / 1ps
`default_nettype none

module rcsff_1_tb;
    reg CLK = 1'b0;
    reg D = 1'b0;
    wire Q;
    wire Q_N;
    reg [7:0] pattern = 8'b0110_1001;
    integer step;
    integer checks = 0;
    integer errors = 0;
    realtime clock_time = 0.0;

`ifdef USE_POWER_PINS
    reg VPWR = 1'b1;
    reg VGND = 1'b0;
    reg VPB = 1'b1;
    reg VNB = 1'b0;
    rcsff_1 flop (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D),
                  .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB));
`else
    rcsff_1 flop (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D));
`endif

    // Output edges after the last rising CLK, for the delay check of the test
    always @(posedge CLK)
        clock_time = $realtime;
    always @(Q)
        $display("edge Q %b %0.3f", Q, $realtime - clock_time);
    always @(Q_N)
        $display("edge Q_N %b %0.3f", Q_N, $realtime - clock_time);

    task expect_state(input expected);
        begin
            checks = checks + 1;
            if (Q !== expected || Q_N !== ~expected) begin
                errors = errors + 1;
                $display("FAIL at %0.3f ns: expected Q %b, got Q %b and Q_N %b",
                         $realtime, expected, Q, Q_N);
            end
        end
    endtask

    initial begin
        #1;
        checks = checks + 1;
        if (Q !== 1'bx || Q_N !== 1'bx) begin
            errors = errors + 1;
            $display("FAIL: Q %b and Q_N %b before the first edge", Q, Q_N);
        end

        // D is set 4 ns before each rising edge and changes again while CLK is high.
        for (step = 0; step < 8; step = step + 1) begin
            D = pattern[step];
            #4 CLK = 1'b1;
            #3 expect_state(pattern[step]);
            D = ~pattern[step];
            #1 expect_state(pattern[step]);
            #1 CLK = 1'b0;
            #1 expect_state(pattern[step]);
        end

`ifdef USE_POWER_PINS
        // A lost supply forgets the state, and the next edge restores it.
        VPWR = 1'b0;
        #1;
        checks = checks + 1;
        if (Q !== 1'bx || Q_N !== 1'bx) begin
            errors = errors + 1;
            $display("FAIL: Q %b and Q_N %b with VPWR low", Q, Q_N);
        end
        VPWR = 1'b1;
        D = 1'b1;
        #4 CLK = 1'b1;
        #3 expect_state(1'b1);
        CLK = 1'b0;
`endif

        $display("done: %0d checks, %0d errors", checks, errors);
        $finish;
    end
endmodule
