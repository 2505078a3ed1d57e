.model sky130_fd_pr__nfet_01v8__model.0 nmos
+ toxe = {4.148e-09*sw_tox_lv_corner}
