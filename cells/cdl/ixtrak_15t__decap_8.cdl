* ixtrak_15t__decap_8: supply decoupling, 8 sites
.SUBCKT ixtrak_15t__decap_8 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
MN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 W=1.74 L=3.04
MP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 W=2.545 L=3.04
.ENDS
