* short device
.SUBCKT short A Y VGND VNB
MN0 Y A
.ENDS
