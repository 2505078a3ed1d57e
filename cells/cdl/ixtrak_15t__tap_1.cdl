* ixtrak_15t__tap_1: substrate and well ties
.SUBCKT ixtrak_15t__tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS
