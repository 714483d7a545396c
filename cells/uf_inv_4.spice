* uf_inv_4 inverter
.subckt uf_inv_4 A VGND VNB VPB VPWR Y
* Two 1.0 um nfets fold into four 0.50 um fingers, one under each pfet finger.
* A single 2.0 um nfet would fold into three.
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMN2 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=3.0 l=0.5
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=3.0 l=0.5
.ends
