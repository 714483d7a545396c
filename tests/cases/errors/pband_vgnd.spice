* pband_vgnd: a pfet pulls Y to VGND, which the router can't reach from the P band
.subckt pband_vgnd A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP Y A VGND VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
