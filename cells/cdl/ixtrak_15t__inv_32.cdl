* ixtrak_15t__inv_32: inverter, drive 32, over two rows
.SUBCKT ixtrak_15t__inv_32 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=20.8 L=0.15 nf=16
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=32.0 L=0.15 nf=16
.ENDS
