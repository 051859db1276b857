* rcsff_1 in lower case, with continuation lines, spaced parameters and comments
.SUBCKT rcsff_1 clk d vgnd vnb vpb vpwr q q_n
*.PININFO clk:I d:I vgnd:I vnb:I vpb:I vpwr:I q:O q_n:O

* precharge and loads
xp1 p clk vpwr vpb sky130_fd_pr__pfet_01v8_hvt
+ w = 0.55 l = 0.35
xp2 pb clk vpwr vpb
+ sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.35 $ second precharge
xp3 p pb vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
xp4 pb p vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

* sense amplifier
xn3 p pb x vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn4 pb p y vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn5 x d s vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn6 y db s vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn1 s clk vgnd vnb sky130_fd_pr__nfet_01v8 w=0.84
+ l=0.15
xn2 x vpwr y vnb sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ; bypass
xninv db d vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpinv db d vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15

* slave latch
xna1 q p qa vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xna2 qa q_n vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpa1 q p vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
xpa2 q q_n vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
xnb1 q_n pb qb vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb2 qb q vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpb1 q_n pb vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
xpb2 q_n q vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ENDS
