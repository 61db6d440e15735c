* adsel_sc_dh__mux2i_2: Y = !(S ? A1 : A0). Hand-kept schematic for LVS, written from
* cells/adsel_sc_dh__mux2i_2/topology.csv. W and L in um. One line a finger.
.SUBCKT adsel_sc_dh__mux2i_2 A0 A1 S VGND VNB VPB VPWR Y
* input inverters
MNA0 VGND A0 a0b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPA0 VPWR A0 a0b VPB sky130_fd_pr__pfet_01v8_hvt W=1.8 L=0.15
MNA1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPA1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.8 L=0.15
* select inverter
MNS0 VGND S sb VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MNS1 VGND S sb VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPS VPWR S sb VPB sky130_fd_pr__pfet_01v8_hvt W=1.8 L=0.15
* transmission gate a0b to Y, on while S is low
MNT0 a0b sb Y VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPT0 a0b S Y VPB sky130_fd_pr__pfet_01v8_hvt W=1.8 L=0.15
* transmission gate a1b to Y, on while S is high
MNT1 Y S a1b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPT1 Y sb a1b VPB sky130_fd_pr__pfet_01v8_hvt W=1.8 L=0.15
.ENDS adsel_sc_dh__mux2i_2
