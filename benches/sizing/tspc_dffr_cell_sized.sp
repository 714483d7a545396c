* uf_tspc_dffr_1 schematic with junction areas, stage-2 pull-down and output inverter sized by parameters

* widths as in cells/uf_tspc_dffr_1.spice
* Each source and drain carries 0.305 um of diffusion beyond the gate, as in
* a single gate column of the row template, because the plain schematic has
* no junctions and a TSPC cell's margins depend on them.
.param diff = 0.305
.param wp7 = 6.0 wn7 = 3.02 wn3 = 0.42 wn4 = 0.42
.subckt uf_tspc_dffr_1 CLK D RESET_B VGND VNB VPB VPWR Q
XP1 x_up D VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ ad={0.84*diff} as={0.84*diff} pd={2*(0.84+diff)} ps={2*(0.84+diff)}
XP2 x CLK x_up VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN1 x D x_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN2 x_down RESET_B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP3 x RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP4 y CLK VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN3 y x y_down VNB sky130_fd_pr__nfet_g5v0d10v5 w={wn3} l=0.5
+ ad={wn3*diff} as={wn3*diff} pd={2*(wn3+diff)} ps={2*(wn3+diff)}
XN4 y_down CLK VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w={wn4} l=0.5
+ ad={wn4*diff} as={wn4*diff} pd={2*(wn4+diff)} ps={2*(wn4+diff)}
XP5 qn y VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
+ ad={1.0*diff} as={1.0*diff} pd={2*(1.0+diff)} ps={2*(1.0+diff)}
XN5 qn CLK qn_down VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XN6 qn_down y VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
+ ad={0.42*diff} as={0.42*diff} pd={2*(0.42+diff)} ps={2*(0.42+diff)}
XP6 qn RESET_B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
+ ad={1.5*diff} as={1.5*diff} pd={2*(1.5+diff)} ps={2*(1.5+diff)}
XP7 Q qn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w={wp7} l=0.5
+ ad={wp7*diff} as={wp7*diff} pd={2*(wp7+diff)} ps={2*(wp7+diff)}
XN7 Q qn VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w={wn7} l=0.5
+ ad={wn7*diff} as={wn7*diff} pd={2*(wn7+diff)} ps={2*(wn7+diff)}
.ends
