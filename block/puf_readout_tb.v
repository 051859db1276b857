// Gate-level testbench of the readout block: a parallel load, then 32 shifts
`timescale 1ns / 1ps
`default_nettype none

module puf_readout_tb;
    localparam STAGES = 16;
    localparam [STAGES-1:0] LOADED = 16'hA5C3;
    localparam [STAGES-1:0] SERIAL = 16'h1E69;

    reg CLK = 1'b0;
    reg LOAD = 1'b0;
    reg SI = 1'b0;
    reg [STAGES-1:0] P = {STAGES{1'b0}};
    wire SO;

    integer edge_count;
    integer errors = 0;
    reg expected;

    puf_readout dut (
        .CLK(CLK),
        .LOAD(LOAD),
        .SI(SI),
        .P(P),
        .SO(SO)
    );

    task clock_edge;
        begin
            #5 CLK = 1'b1;
            #5 CLK = 1'b0;
        end
    endtask

    initial begin
        // Parallel load
        P = LOADED;
        LOAD = 1'b1;
        #2;
        clock_edge;
        LOAD = 1'b0;
        P = ~LOADED;

        // Stage 15 comes out first, then SERIAL from its bit 0 on
        for (edge_count = 0; edge_count < 2 * STAGES; edge_count = edge_count + 1) begin
            expected = edge_count < STAGES ? LOADED[STAGES - 1 - edge_count]
                                           : SERIAL[edge_count - STAGES];
            #1;
            if (SO !== expected) begin
                $display("FAIL shift %0d: SO %b, expected %b", edge_count, SO, expected);
                errors = errors + 1;
            end
            SI = edge_count < STAGES ? SERIAL[edge_count] : 1'b0;
            #1;
            clock_edge;
        end

        if (errors == 0)
            $display("PASS %0d bits shifted out of %0d stages", 2 * STAGES, STAGES);
        else
            $display("FAIL %0d of %0d bits wrong", errors, 2 * STAGES);
        $finish;
    end
endmodule

`default_nettype wire
