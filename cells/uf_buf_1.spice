* uf_buf_1 buffer
.subckt uf_buf_1 A VGND VNB VPB VPWR Y
XMN1 a_n A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP1 a_n A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
XMN2 Y a_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP2 Y a_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
