* adsel_sc_dh__mux2i_2 without its input inverters: the source disturbance bench's method check.
* The transmission gates sit straight on A0 and A1 and meet at m, so while S changes each data pin
* shares charge with m and, during the overlap, with the other pin. The select inverter stays, and an
* output inverter keeps Y = !(S ? A1 : A0). The kit's models are subcircuits, hence X devices.
.subckt adsel_sc_dh__mux2i_2 A0 A1 S VGND VNB VPB VPWR Y
* S -> sb
XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* A0 onto m while S is low
XMN0 A0 sb m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 A0 S m VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* A1 onto m while S is high
XMN1 A1 S m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 A1 sb m VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* m -> Y
XMNY Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPY Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends adsel_sc_dh__mux2i_2
