* no ends
.SUBCKT open A Y VGND VNB
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.6 L=0.15
