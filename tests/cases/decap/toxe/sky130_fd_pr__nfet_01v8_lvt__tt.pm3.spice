* another device, whose oxide must not be taken for nfet_01v8
.model sky130_fd_pr__nfet_01v8_lvt__model.0 nmos
+ toxe = 4.9e-09
