sky130_fd_sc_hd__decap_8 capacitance and current between VPWR and VGND

vpwr vpwr 0 dc {vdd} ac 1
xdut 0 0 vpwr vpwr sky130_fd_sc_hd__decap_8

.include decap_measure.sp
.end
