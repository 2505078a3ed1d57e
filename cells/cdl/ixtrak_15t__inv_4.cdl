* ixtrak_15t__inv_4: inverter, drive 4
.SUBCKT ixtrak_15t__inv_4 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=2
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=2
.ENDS
