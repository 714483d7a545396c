* aoi21: Y = !((A1 & A2) | B1)
.subckt aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
XMN1 Y A1 n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 n1 A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 Y B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP3 Y B1 p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
