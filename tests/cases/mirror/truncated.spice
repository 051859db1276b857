* sapuf_1 core cut off before its .ends
.subckt sapuf_1 CLK VGND VNB VPB VPWR Q Q_N
X0 p CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1557 pd=1.11 as=0.077 ps=0.83 w=0.55 l=0.35
X1 VPWR CLK pb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.077 pd=0.83 as=0.1557 ps=1.11 w=0.55 l=0.35
X2 VPWR pb p VPB sky130_fd_pr__pfet_01v8_hvt ad=0.077 pd=0.83 as=0.0825 ps=0.85 w=0.55 l=0.15
X3 pb p VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0825 pd=0.85 as=0.077 ps=0.83 w=0.55 l=0.15
X4 p pb x VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 y p pb VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X6 x VPWR s VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.0609 ps=0.71 w=0.42 l=0.15
X7 s VPWR y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0588 ps=0.7 w=0.42 l=0.15
X8 s CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.133 pd=1.23 as=0.1425 ps=1.5 w=0.95 l=0.15
X9 VGND CLK s VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1425 pd=1.5 as=0.133 ps=1.23 w=0.95 l=0.15
X10 x VPWR y VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
X11 Q Q_N qa VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X12 qa p VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X13 qb Q Q_N VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X14 VGND pb qb VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X15 Q p VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.077 pd=0.83 as=0.0825 ps=0.85 w=0.55 l=0.15
X16 VPWR pb Q_N VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0825 pd=0.85 as=0.077 ps=0.83 w=0.55 l=0.15
X17 VPWR Q_N Q VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0825 pd=0.85 as=0.077 ps=0.83 w=0.55 l=0.15
X18 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.077 pd=0.83 as=0.0825 ps=0.85 w=0.55 l=0.15
Cw0 p pb 3.9792e-16
Cw1 p VPWR 2.2161e-16
Cw2 pb VPWR 2.2161e-16
Cw3 p VGND 1.5349e-16
Cw4 pb VGND 1.5349e-16
Cw5 Q p 8.707e-17
Cw6 Q_N pb 8.707e-17
Cw7 Q_N p 1.0731e-16
Cw8 Q pb 1.0731e-16
Cw9 CLK p 4.776e-17
Cw10 CLK pb 4.776e-17
Cw11 p x 5.592e-17
Cw12 pb y 5.592e-17
Cw13 p y 1.582e-17
Cw14 pb x 1.582e-17
Cw15 p 0 2.1e-18
Cw16 pb 0 2.1e-18
Cw17 x y 1.4156e-16
Cw18 VGND x 3.4931e-16
Cw19 VGND y 3.4931e-16
Cw20 s x 1.8933e-16
Cw21 s y 1.8933e-16
Cw22 Q Q_N 2.434e-16
Cw23 Q VNB 8.809e-17
Cw24 Q_N VNB 8.809e-17
Cw25 Q qa 4.4e-18
Cw26 Q_N qb 4.4e-18
Cw27 VGND qa 7.53e-18
Cw28 VGND qb 7.53e-18
