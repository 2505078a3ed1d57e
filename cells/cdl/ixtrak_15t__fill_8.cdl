* ixtrak_15t__fill_8: filler, 8 sites
.SUBCKT ixtrak_15t__fill_8 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS
