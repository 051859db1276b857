module puf_readout (CLK,
    LOAD,
    SI,
    SO,
    P);
 input CLK;
 input LOAD;
 input SI;
 output SO;
 input [1:0] P;

 wire clock_swing;
 wire net1;
 wire \chain[1] ;
 wire \data[0] ;
 wire \data[1] ;

 sky130_fd_sc_hd__buf_1 input1 (.A(CLK),
    .X(net1));
 rcdrv_a1_4 driver (.A(net1),
    .X(clock_swing));
 rcsff_1 \stage[0].flop  (.CLK(clock_swing),
    .D(\data[0] ),
    .Q(\chain[1] ),
    .Q_N());
 rcsff_1 \stage[1].flop  (.CLK(clock_swing),
    .D(\data[1] ),
    .Q(SO),
    .Q_N());
 sky130_fd_sc_hd__mux2_1 \stage[0].select  (.A0(SI),
    .A1(P[0]),
    .S(LOAD),
    .X(\data[0] ));
 sky130_fd_sc_hd__mux2_1 \stage[1].select  (.A0(\chain[1] ),
    .A1(P[1]),
    .S(LOAD),
    .X(\data[1] ));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
