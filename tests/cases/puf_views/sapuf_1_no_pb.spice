* sapuf_1 with PB under another name, as an extraction without the label would give
.subckt sapuf_1 CLK VGND VNB VPB VPWR Q Q_N
XP1 P CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
XP2 N7 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
XP3 P N7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP4 N7 P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 P N7 X VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 N7 P Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 X VPWR S VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 Y VPWR S VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1 S CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15
XN2 X VPWR Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XNA1 Q Q_N QA VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNA2 QA P VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA1 Q P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA2 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XNB1 Q_N Q QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB2 QB N7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPB1 Q_N N7 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB2 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends sapuf_1
