* uf_tspc_sdffr_1 TSPC scan flop with reset
.subckt uf_tspc_sdffr_1 CLK D RESET_B SE SI VGND VNB VPB VPWR Q
XP8 se_b SE VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XN8 se_b SE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP9 mux_up D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XP10 mux_up se_b VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XP11 mux_b SI mux_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XP12 mux_b SE mux_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XN9 mux_b se_b d_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN10 d_down D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN11 mux_b SE si_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN12 si_down SI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP13 mux mux_b VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
XN13 mux mux_b VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XP1 x_up mux VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XP2 x CLK x_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XN1 x mux x_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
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
