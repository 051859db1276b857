* The slave of sapuf_1 in the extracted netlist's form, stacks as drawn
.subckt sapuf_1 CLK VGND VNB VPB VPWR Q Q_N
X3 qa Q_N Q VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X7 Q_N Q qb VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X11 qb pb VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X17 VGND p qa VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 x pb p VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X0 VPWR p Q VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14575 pd=1.63 as=0.077 ps=0.83 w=0.55 l=0.15
Cw0 Q p 9.7e-17
.ends
