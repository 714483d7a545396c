* fight one nfet and one pfet on a shared node
.subckt fight A B VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends
