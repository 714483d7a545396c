* buf2: two inverter stages sharing the supplies
.subckt buf2 A VGND VNB VPB VPWR Y
XMN1 X A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP1 X A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2 Y X VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
