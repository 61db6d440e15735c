* adsel_sc_dh__einvn_4: Z = !TE_B ? !A : z. Hand-kept schematic for LVS, written from
* cells/adsel_sc_dh__einvn_4/topology.csv. W and L in um. One line a finger.
.SUBCKT adsel_sc_dh__einvn_4 A TE_B VGND VNB VPB VPWR Z
* TE_B -> tei
MNI tei TE_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
MPI tei TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.66 L=0.15
* pull-down: A over tei, four stacks (bottom band snb0 snb1, top band snt0 snt1)
MNA0 Z A snb0 VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
MNE0 snb0 tei VGND VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
MNA1 Z A snb1 VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
MNE1 snb1 tei VGND VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
MNA2 Z A snt0 VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
MNE2 snt0 tei VGND VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
MNA3 Z A snt1 VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
MNE3 snt1 tei VGND VNB sky130_fd_pr__nfet_01v8 W=0.61 L=0.15
* pull-up: A over TE_B, two stacks
MPA0 Z A sp0 VPB sky130_fd_pr__pfet_01v8_hvt W=1.66 L=0.15
MPE0 sp0 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.66 L=0.15
MPA1 Z A sp1 VPB sky130_fd_pr__pfet_01v8_hvt W=1.66 L=0.15
MPE1 sp1 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.66 L=0.15
.ENDS adsel_sc_dh__einvn_4
