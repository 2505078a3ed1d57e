* ixtrak_15t__clkinv_8: clock inverter, drive 8, nfet widened to 4.29 to balance the output edges into 1.126 pF at both corners after extraction
.SUBCKT ixtrak_15t__clkinv_8 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=4.29 L=0.15 nf=6
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=12.0 L=0.15 nf=6
.ENDS
