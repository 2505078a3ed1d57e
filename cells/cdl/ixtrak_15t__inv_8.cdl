* ixtrak_15t__inv_8: inverter, drive 8
.SUBCKT ixtrak_15t__inv_8 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=5.2 L=0.15 nf=4
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=8.0 L=0.15 nf=4
.ENDS
