* ixtrak_15t__fill_4: filler, 4 sites
.SUBCKT ixtrak_15t__fill_4 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS
