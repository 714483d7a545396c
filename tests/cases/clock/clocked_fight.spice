* clocked_fight a clocked nfet that fights a pfet on D low
.subckt clocked_fight CLK D VGND VNB VPB VPWR Y
XN Y CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP Y D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends
