* ixtrak_15t__fill_2: filler, 2 sites
.SUBCKT ixtrak_15t__fill_2 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS
