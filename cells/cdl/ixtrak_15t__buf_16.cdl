* ixtrak_15t__buf_16: buffer, drive 16, first stage a quarter of the output stage's gate width
.SUBCKT ixtrak_15t__buf_16 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MN0 A_N A VGND VNB sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=2
MP0 A_N A VPWR VPB sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=2
MN1 X A_N VGND VNB sky130_fd_pr__nfet_01v8 W=10.4 L=0.15 nf=8
MP1 X A_N VPWR VPB sky130_fd_pr__pfet_01v8 W=16.0 L=0.15 nf=8
.ENDS
