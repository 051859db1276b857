* rcsff_1 with Q and Q_N swapped in the pin list
.subckt rcsff_1 CLK D VGND VNB VPB VPWR Q_N Q
X0 Q p VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.077 pd=0.83 as=0.22 ps=1.35 w=0.55 l=0.15
X1 VPWR Q_N Q VPB sky130_fd_pr__pfet_01v8_hvt ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.15
X2 s CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1008 ps=0.9 w=0.42 l=0.15
X3 VPWR D db VPB sky130_fd_pr__pfet_01v8_hvt ad=0.22 pd=1.35 as=0.14575 ps=1.63 w=0.55 l=0.15
X4 VPWR p pb VPB sky130_fd_pr__pfet_01v8_hvt ad=0.22 pd=1.35 as=0.40425 ps=2.02 w=0.55 l=0.15
X5 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.15
X6 VGND CLK s VNB sky130_fd_pr__nfet_01v8 ad=0.1008 pd=0.9 as=0.0588 ps=0.7 w=0.42 l=0.15
X7 Q_N pb qb VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X8 VGND D db VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X9 x pb p VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X10 p pb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16775 pd=1.16 as=0.22 ps=1.35 w=0.55 l=0.15
X11 pb p y VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X12 VPWR CLK p VPB sky130_fd_pr__pfet_01v8_hvt ad=0.077 pd=0.83 as=0.16775 ps=1.16 w=0.55 l=0.35
X13 VPWR pb Q_N VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14575 pd=1.63 as=0.077 ps=0.83 w=0.55 l=0.15
X14 s D x VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X15 x VPWR y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X16 qb Q VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X17 qa p Q VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X18 y VPWR x VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X19 pb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.40425 pd=2.02 as=0.077 ps=0.83 w=0.55 l=0.35
X20 y db s VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X21 VGND Q_N qa VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 CLK D 8.344e-17
Cw1 p pb 3.37e-17
.ends rcsff_1
