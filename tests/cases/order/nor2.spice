* nor2: series P stack, A next to VPWR
.subckt nor2 A B VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMN2 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP2 Y B p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
