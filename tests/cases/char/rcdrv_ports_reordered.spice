* rcdrv_a1_4 with its ports in another order and an upper-case card
.SUBCKT rcdrv_a1_4 X VPWR VPB VNB VGND A
R1 A X 1k
.ENDS
