* uf_tspc_sdffr_1 schematic with junction areas

* widths as in cells/uf_tspc_sdffr_1.spice
* Each source and drain carries 0.305 um of diffusion beyond the gate, as in
* a single gate column of the row template, because the plain schematic has
* no junctions and a TSPC cell's margins depend on them.
.param diff = 0.305
.subckt uf_tspc_sdffr_1 CLK D RESET_B SE SI VGND VNB VPB VPWR Q
XP8 se_b SE VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XN8 se_b SE VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP9 mux_up D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XP10 mux_up se_b VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XP11 mux_b SI mux_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XP12 mux_b SE mux_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XN9 mux_b se_b d_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN10 d_down D VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN11 mux_b SE si_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN12 si_down SI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP13 mux mux_b VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XN13 mux mux_b VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP1 x_up mux VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad={0.84*diff} as={0.84*diff} pd={2*(0.84+diff)} ps={2*(0.84+diff)}
XP2 x CLK x_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN1 x mux x_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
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
XP7 Q qn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=6.0 l=0.5
+ ad={6.0*diff} as={6.0*diff} pd={2*(6.0+diff)} ps={2*(6.0+diff)}
XN7 Q qn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=3.02 l=0.5
+ ad={3.02*diff} as={3.02*diff} pd={2*(3.02+diff)} ps={2*(3.02+diff)}
.ends
