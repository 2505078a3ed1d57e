* unknown line
.SUBCKT odd A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.6 L=0.15
R1 A Y 100
.ENDS
