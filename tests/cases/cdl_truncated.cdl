* rcsff_1 cut off after the master latch, with no .ends
.subckt rcsff_1 CLK D VGND VNB VPB VPWR Q Q_N
XP1 P CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
XP2 PB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35
XP3 P PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XP4 PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XN3 P PB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 PB P Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 X D S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 Y DB S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 S CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
