* tspc_idle TSPC D flop with an idle scan stack on y, whose inner node no path reaches
.subckt tspc_idle CLK D SE SI VGND VNB VPB VPWR Q
XP1 x_up D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XP2 x CLK x_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN1 x D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP3 y CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN2 y x y_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN3 y_down CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP4 qn y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN4 qn CLK qn_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN5 qn_down y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP5 Q qn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XN6 Q qn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XS1 y SI s1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XS2 s1 SE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends
