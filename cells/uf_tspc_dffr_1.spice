* uf_tspc_dffr_1 TSPC flop with reset
.subckt uf_tspc_dffr_1 CLK D RESET_B VGND VNB VPB VPWR Q
XP1 x_up D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XP2 x CLK x_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN1 x D x_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN2 x_down RESET_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP3 x RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XP4 y CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN3 y x y_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN4 y_down CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP5 qn y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XN5 qn CLK qn_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN6 qn_down y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP6 qn RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XP7 Q qn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=6.0 l=0.5
XN7 Q qn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=3.02 l=0.5
.ends
