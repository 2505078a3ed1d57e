* ixtrak_15t__clkbuf_8: clock buffer, drive 8, output nfet 2.96 to balance the output edges into 100 fF at both corners after extraction, first nfet the least that two fingers allow
.SUBCKT ixtrak_15t__clkbuf_8 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MN0 A_N A VGND VNB sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 nf=2
MP0 A_N A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=2
MN1 X A_N VGND VNB sky130_fd_pr__nfet_01v8 W=2.96 L=0.15 nf=4
MP1 X A_N VPWR VPB sky130_fd_pr__pfet_01v8 W=8.0 L=0.15 nf=4
.ENDS
