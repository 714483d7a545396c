* uf_xor2_1 pass-transistor XOR
.subckt uf_xor2_1 A B VGND VNB VPB VPWR Y
* pass nfets and series pfets make xnor
XMN1 xnor A B VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMN2 xnor B A VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XMP2 xnor B p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
* output inverter
XMN3 Y xnor VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.755 l=0.5
XMP3 Y xnor VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
.ends
