* einvp_case with ps=0 on X2
.subckt einvp_case A TE VGND VNB VPB VPWR Z
X0 Z A sp VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 sp teb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X2 Z A sn VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0 w=0.42 l=0.15
X3 sn TE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69
+ as=0.1092 ps=1.36 w=0.42 l=0.15
X4 teb TE VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X5 teb TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.43 as=0.165 ps=1.43 w=0.64 l=0.15
C0 A Z 0.04237f
C1 Z VGND 0.10121f
C2 TE VPWR 0
.ends einvp_case
