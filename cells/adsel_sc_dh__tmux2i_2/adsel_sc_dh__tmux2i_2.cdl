* adsel_sc_dh__tmux2i_2: Y = !(S ? A1 : A0). Hand-kept schematic for LVS, written from
* cells/adsel_sc_dh__tmux2i_2/topology.csv. W and L in um. One line a finger.
.SUBCKT adsel_sc_dh__tmux2i_2 A0 A1 S VGND VNB VPB VPWR Y
* select inverter S -> sb: one nfet, two pfets
MNS sb S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPS0 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MPS1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
* A0 driver, on while S is low: bottom nmos row and lower pmos row
MNE0 VGND sb n0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA0 n0 A0 Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPE0 VPWR S p0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MPA0 p0 A0 Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MPA1 Y A0 p0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
* A1 driver, on while S is high: upper pmos row and top nmos row
MPE1 VPWR sb p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MPA2 p1 A1 Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MPA3 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.9 L=0.15
MNE1 VGND S n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNA1 n1 A1 Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS adsel_sc_dh__tmux2i_2
