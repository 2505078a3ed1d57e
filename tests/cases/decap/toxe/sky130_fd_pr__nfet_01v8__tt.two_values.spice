.model sky130_fd_pr__nfet_01v8__model.0 nmos
+ toxe = 4.148e-09
.model sky130_fd_pr__nfet_01v8__model.1 nmos
+ toxe = 4.2e-09
