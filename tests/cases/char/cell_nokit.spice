* a stand-in netlist whose pull-down names a device that no model file defines
.subckt case__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_nokit w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
