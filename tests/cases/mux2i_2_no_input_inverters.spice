* adsel_sc_dh__mux2i_2 without its input inverters: the source disturbance bench's method check.
* The transmission gates sit straight on A0 and A1 and meet at Y, so while S changes each data pin
* shares charge with Y and, while both gates conduct, with the other pin. The select inverter stays.
* Y = S ? A1 : A0, no longer inverted. The kit's models are subcircuits, hence X devices.
.subckt adsel_sc_dh__mux2i_2 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
XMNS0 VGND S sb VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMNS1 VGND S sb VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPS VPWR S sb VPB sky130_fd_pr__pfet_01v8_hvt w=1.8 l=0.15
* transmission gate A0 to Y, on while S is low
XMNT0 A0 sb Y VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPT0 A0 S Y VPB sky130_fd_pr__pfet_01v8_hvt w=1.8 l=0.15
* transmission gate A1 to Y, on while S is high
XMNT1 Y S A1 VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMPT1 Y sb A1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.8 l=0.15
.ends adsel_sc_dh__mux2i_2
