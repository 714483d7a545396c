* stack.spice with no .ends
.subckt ufcap_n_stack_042 D G1 G2 S VGND VNB VPB VPWR
X0 D G2 m VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
X1 m G1 S VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.5
Cw0 D G2 1e-17
Cw1 m VNB 2e-17
Cw2 G1 vnb_ 3e-17
Rfloat0 vnb_ 0 1e15
