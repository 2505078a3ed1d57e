.model sky130_fd_pr__nfet_01v8__model.0 nmos
+ toxm = 4.148e-09
