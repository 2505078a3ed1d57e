* corner file of a made-up kit: each device's models at tt
.include "sky130_fd_pr__nfet_01v8__tt.pm3.spice"
.include "sky130_fd_pr__nfet_01v8_lvt__tt.pm3.spice"
.include "sky130_fd_pr__pfet_01v8__tt.corner.spice"
