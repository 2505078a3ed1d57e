ixtrak_15t__decap_8 capacitance and current between VPWR and VGND

vpwr vpwr 0 dc {vdd} ac 1
xdut 0 0 vpwr vpwr ixtrak_15t__decap_8

.include decap_measure.sp
.end
