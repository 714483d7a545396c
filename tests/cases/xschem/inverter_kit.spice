* inverter in the kit's own netlist format
.subckt inverter A Y VPWR VPB VNB VGND
XMP Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1500000u l=500000u
XMN Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=750000u l=500000u
.ends
