* ixtrak_15t__tie_1: constant high and low outputs
.SUBCKT ixtrak_15t__tie_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:I VNB:I VPB:I VPWR:I
MN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
MP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.15
.ENDS
