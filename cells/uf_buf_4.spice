* uf_buf_4 buffer
.subckt uf_buf_4 A VGND VNB VPB VPWR Y
XMN1 a_n A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5
XMP1 a_n A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
* The output stage is uf_inv_4, written as two halves for the same reason.
XMN2 Y a_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMN3 Y a_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMP2 Y a_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=3.0 l=0.5
XMP3 Y a_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=3.0 l=0.5
.ends
