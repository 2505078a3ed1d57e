* a stand-in netlist with a device line that the characteriser does not read
.subckt case__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
D0 VGND A sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
