.param sky130_fd_pr__pfet_01v8__ajunction_mult = 9.9626e-1
.include "sky130_fd_pr__pfet_01v8__tt.pm3.spice"
