* sapuf_1 with only NB's stack in the flop's order: the nfet gated by PB sits next to Q_N
.subckt sapuf_1 CLK VGND VNB VPB VPWR Q Q_N
XP1 P CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
XP2 PB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
XP3 P PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP4 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 P PB X VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN4 PB P Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN5 X VPWR S VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN6 Y VPWR S VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN1 S CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.15
XN2 X VPWR Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XNA1 Q Q_N QA VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNA2 QA P VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA1 Q P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA2 Q Q_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XNB1 Q_N PB QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB2 QB Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPB1 Q_N PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB2 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ends sapuf_1
