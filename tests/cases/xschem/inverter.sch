v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -200 0 0 {name=p1 lab=A}
C {devices/opin.sym} 400 -200 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 100 -400 0 0 {name=p3 lab=VPWR}
C {devices/iopin.sym} 100 -350 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} 100 -50 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} 100 0 0 0 {name=p6 lab=VGND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -300 0 0 {name=MP
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 -100 0 0 {name=MN
L=0.5
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l3 lab=Y}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l4 lab=VPB}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 280 -100 0 1 {name=l8 lab=VNB}
