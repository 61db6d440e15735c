* adsel_sc_dh__einvn_4: Z = !TE_B ? !A : z. Hand-kept schematic for LVS, written from
* cells/adsel_sc_dh__einvn_4/topology.csv. W and L in um. One line a finger.
.SUBCKT adsel_sc_dh__einvn_4 A TE_B VGND VNB VPB VPWR Z
* TE_B -> tei: one nfet, two pfets
MNI tei TE_B VGND VNB sky130_fd_pr__nfet_01v8 W=0.46 L=0.15
MPI0 tei TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MPI1 tei TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.915 L=0.15
* pull-down, each nmos row: tei into its shared node, two A from it
MNE0 VGND tei snb VNB sky130_fd_pr__nfet_01v8 W=0.46 L=0.15
MNA0 snb A Z VNB sky130_fd_pr__nfet_01v8 W=0.46 L=0.15
MNA1 Z A snb VNB sky130_fd_pr__nfet_01v8 W=0.46 L=0.15
MNE1 VGND tei snt VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA2 snt A Z VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA3 Z A snt VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up, both pmos rows: TE_B into sp, A from sp
MPE0 VPWR TE_B sp VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MPA0 sp A Z VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MPA1 Z A sp VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MPE1 VPWR TE_B sp VPB sky130_fd_pr__pfet_01v8_hvt W=0.915 L=0.15
MPA2 sp A Z VPB sky130_fd_pr__pfet_01v8_hvt W=0.915 L=0.15
MPA3 Z A sp VPB sky130_fd_pr__pfet_01v8_hvt W=0.915 L=0.15
.ENDS adsel_sc_dh__einvn_4
