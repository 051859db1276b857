// hapuf readout chain: a shift register of rcsff_1 on one reduced-swing clock
//
// One rcdrv_a1_4 turns the full-swing CLK into the reduced-swing clock of
// every stage. A kit mux2 in front of each stage loads the parallel bit when
// LOAD is high and shifts from the stage before when it is low, so SI enters
// stage 0 and stage STAGES-1 leaves on SO. The parallel bits come from ports
// until the sapuf cells are drawn, which will take the place of those ports.

`ifndef HAPUF_FLOP
`define HAPUF_FLOP rcsff_1
`endif
`ifndef HAPUF_DRIVER
`define HAPUF_DRIVER rcdrv_a1_4
`endif

module puf_readout #(
    parameter STAGES = 16
) (
    input  wire              CLK,
    input  wire              LOAD,
    input  wire              SI,
    input  wire [STAGES-1:0] P,
    output wire              SO
);

    // Reduced swing: only flop, sapuf and rndbit CLK pins may sit on it
    wire clock_swing;

    wire [STAGES-1:0] bits;
    wire [STAGES:0]   chain;
    wire [STAGES-1:0] data;

    assign bits = P;
    assign chain[0] = SI;
    assign SO = chain[STAGES];

    `HAPUF_DRIVER driver (
        .A(CLK),
        .X(clock_swing)
    );

    genvar i;
    generate
        for (i = 0; i < STAGES; i = i + 1) begin : stage
            sky130_fd_sc_hd__mux2_1 select (
                .A0(chain[i]),
                .A1(bits[i]),
                .S(LOAD),
                .X(data[i])
            );

            `HAPUF_FLOP flop (
                .CLK(clock_swing),
                .D(data[i]),
                .Q(chain[i + 1]),
                .Q_N()
            );
        end
    endgenerate

endmodule
