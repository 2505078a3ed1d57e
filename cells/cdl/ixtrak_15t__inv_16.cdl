* ixtrak_15t__inv_16: inverter, drive 16
.SUBCKT ixtrak_15t__inv_16 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=10.4 L=0.15 nf=8
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=16.0 L=0.15 nf=8
.ENDS
