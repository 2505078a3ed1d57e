* ixtrak_15t__fill_1: filler
.SUBCKT ixtrak_15t__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS
