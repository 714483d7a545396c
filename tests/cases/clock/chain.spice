* chain four inverters in a row
.subckt chain A VGND VNB VPB VPWR Y
XN1 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN2 n2 n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN3 n3 n2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN4 Y n3 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP4 Y n3 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends
