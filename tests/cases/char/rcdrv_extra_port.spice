* rcdrv_a1_4 with an enable that the bench does not drive
.subckt rcdrv_a1_4 A EN VGND VNB VPB VPWR X
R1 A X 1k
.ends
