* uf_tspc_sdffr_1 rejected mux candidates

* Both keep the flop of uf_tspc_dffr_1 from X onward and carry the same
* 0.305 um junctions as tspc_sdffr_cell.sp, which defines diff.
* sdffr_merged: the scan selection merged into the first stage (first attempt)
* sdffr_tgate: two transmission gates drive the first stage's input
.subckt sdffr_merged CLK D RESET_B SE SI VGND VNB VPB VPWR Q
XP8 se_b SE VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XN8 se_b SE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP1 d_up D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
+ ad={1.26*diff} as={1.26*diff} pd={2*(1.26+diff)} ps={2*(1.26+diff)}
XP9 x_up SE d_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
+ ad={1.26*diff} as={1.26*diff} pd={2*(1.26+diff)} ps={2*(1.26+diff)}
XP10 s_up SI VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
+ ad={1.26*diff} as={1.26*diff} pd={2*(1.26+diff)} ps={2*(1.26+diff)}
XP11 x_up se_b s_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5
+ ad={1.26*diff} as={1.26*diff} pd={2*(1.26+diff)} ps={2*(1.26+diff)}
XP2 x CLK x_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN9 x se_b d_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN1 d_down D x_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN10 x SE s_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN11 s_down SI x_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN2 x_down RESET_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP3 x RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP4 y CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN3 y x y_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN4 y_down CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP5 qn y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XN5 qn CLK qn_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN6 qn_down y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP6 qn RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad={1.5*diff} as={1.5*diff} pd={2*(1.5+diff)} ps={2*(1.5+diff)}
XP7 Q qn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad={1.5*diff} as={1.5*diff} pd={2*(1.5+diff)} ps={2*(1.5+diff)}
XN7 Q qn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.755 l=0.5
+ ad={0.755*diff} as={0.755*diff} pd={2*(0.755+diff)} ps={2*(0.755+diff)}
.ends
.subckt sdffr_tgate CLK D RESET_B SE SI VGND VNB VPB VPWR Q
XP8 se_b SE VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XN8 se_b SE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN9 D se_b m VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP9 D SE m VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad={0.84*diff} as={0.84*diff} pd={2*(0.84+diff)} ps={2*(0.84+diff)}
XN10 SI SE m VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP10 SI se_b m VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad={0.84*diff} as={0.84*diff} pd={2*(0.84+diff)} ps={2*(0.84+diff)}
XP1 x_up m VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad={0.84*diff} as={0.84*diff} pd={2*(0.84+diff)} ps={2*(0.84+diff)}
XP2 x CLK x_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN1 x m x_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN2 x_down RESET_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP3 x RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP4 y CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN3 y x y_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN4 y_down CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP5 qn y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XN5 qn CLK qn_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN6 qn_down y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP6 qn RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad={1.5*diff} as={1.5*diff} pd={2*(1.5+diff)} ps={2*(1.5+diff)}
XP7 Q qn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad={1.5*diff} as={1.5*diff} pd={2*(1.5+diff)} ps={2*(1.5+diff)}
XN7 Q qn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.755 l=0.5
+ ad={0.755*diff} as={0.755*diff} pd={2*(0.755+diff)} ps={2*(0.755+diff)}
.ends
