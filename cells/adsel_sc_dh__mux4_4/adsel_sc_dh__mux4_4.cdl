* adsel_sc_dh__mux4_4: X = A0..A3 selected by S1 S0. Hand-kept schematic for LVS, written from
* cells/adsel_sc_dh__mux4_4/topology.csv. W and L in um. One line a finger.
.SUBCKT adsel_sc_dh__mux4_4 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
* input inverters
MNA0 VGND A0 a0b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPA0 VPWR A0 a0b VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MNA1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPA1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MNA2 VGND A2 a2b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPA2 VPWR A2 a2b VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MNA3 a3b A3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPA3 a3b A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
* select inverters, S0 in two columns and S1 in one
MNS0A VGND S0 s0b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MNS0B VGND S0 s0b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MNS0C s0b S0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MNS0D s0b S0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPS0A VPWR S0 s0b VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MPS0B s0b S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MNS1A VGND S1 s1b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MNS1B VGND S1 s1b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPS1 VPWR S1 s1b VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
* first level: a0b and a1b onto m01, a2b and a3b onto m23, by S0
MNT0 a0b s0b m01 VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPT0 a0b S0 m01 VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MNT1 m01 S0 a1b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPT1 m01 s0b a1b VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MNT2 m23 s0b a2b VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPT2 m23 S0 a2b VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MNT3 a3b S0 m23 VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPT3 a3b s0b m23 VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
* second level: m01 and m23 onto xb, by S1
MNU0 m01 s1b xb VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPU0 m01 S1 xb VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MNU1 xb S1 m23 VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPU1 xb s1b m23 VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
* output inverter
MNX0 VGND xb X VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MNX1 X xb VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MNX2 VGND xb X VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MNX3 X xb VGND VNB sky130_fd_pr__nfet_01v8 W=0.6 L=0.15
MPX0 VPWR xb X VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
MPX1 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.7 L=0.15
.ENDS adsel_sc_dh__mux4_4
