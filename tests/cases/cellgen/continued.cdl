* continuation
.SUBCKT cont A Y VGND VNB
MN0 Y A VGND VNB
+ sky130_fd_pr__nfet_01v8 W=1.0
+ L=0.15
.ENDS cont
