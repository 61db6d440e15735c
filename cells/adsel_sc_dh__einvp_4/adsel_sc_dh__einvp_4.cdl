* adsel_sc_dh__einvp_4: Z = TE ? !A : z. Hand-kept schematic for LVS, written from
* cells/adsel_sc_dh__einvp_4/topology.csv. W and L in um. One line a finger.
.SUBCKT adsel_sc_dh__einvp_4 A TE VGND VNB VPB VPWR Z
* TE -> teb: one nfet, two pfets
MNI teb TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPI0 teb TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MPI1 teb TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
* pull-down, bottom row: TE into snb, two A from snb
MNE0 VGND TE snb VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA0 snb A Z VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA1 Z A snb VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-down, top row: two TE into snt, two A from snt
MNE1 snt TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNE2 VGND TE snt VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA2 snt A Z VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA3 Z A snt VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up, both pmos rows: teb into sp, A from sp
MPE0 VPWR teb sp VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MPA0 sp A Z VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MPA1 Z A sp VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MPE1 VPWR teb sp VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MPA2 sp A Z VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
MPA3 Z A sp VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS adsel_sc_dh__einvp_4
