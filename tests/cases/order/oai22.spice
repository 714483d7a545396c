* oai22: Y = !((A1 | A2) & (B1 | B2))
.subckt oai22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN1 Y A1 n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 Y A2 n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 n1 B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 n1 B2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP2 Y A2 p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP3 p2 B1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP4 Y B2 p2 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
