* inv3: three inverters; each diffusion graph is a star with three leaves, so no single trail
.subckt inv3 A B C VGND VNB VPB VPWR X Y Z
XMN1 X A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP1 X A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN2 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMN3 Z C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
XMP3 Z C VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
