* a stand-in netlist with a subcircuit of its own, instances written with spaced parameters
.subckt case_half A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w = 0.65 l = 0.15
.ends
.subckt case__inv_1 A VGND VNB VPB VPWR Y
X0 A Y VGND VNB case_half
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
R0 A VGND 1e9
C0 Y VGND 1f
.ends
