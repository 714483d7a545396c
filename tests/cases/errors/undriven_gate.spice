* undriven_gate: the second stage's gate is typed XX where the first stage drives X
.subckt undriven_gate A VGND VNB VPB VPWR Y
XMN1 X A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP1 X A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2 Y XX VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP2 Y XX VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
