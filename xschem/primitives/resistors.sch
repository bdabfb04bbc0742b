v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {segmented resistor array, parallel: RA and RB the two halves in ABBA order, RD the end dummies} -120 -190 0 0 0.3 0.3 {}
T {kind: resistor type, w: its width, l: segment length, segments: segments a half, dummies: dummy segments} -120 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=RA
W=@w
L=@l
model=@kind
spiceprefix=X
mult=@segments
}
C {sky130_fd_pr/res_xhigh_po.sym} 200 0 0 0 {name=RB
W=@w
L=@l
model=@kind
spiceprefix=X
mult=@segments
}
C {sky130_fd_pr/res_xhigh_po.sym} 400 0 0 0 {name=RD
W=@w
L=@l
model=@kind
spiceprefix=X
mult=@dummies
}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=A2}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 200 -30 0 1 {name=l4 lab=B1}
C {lab_pin.sym} 200 30 0 1 {name=l5 lab=B2}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 400 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 400 30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=VSS}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=A1}
C {iopin.sym} -100 -80 0 1 {name=p2 lab=A2}
C {iopin.sym} -100 -60 0 1 {name=p3 lab=B1}
C {iopin.sym} -100 -40 0 1 {name=p4 lab=B2}
C {iopin.sym} -100 -20 0 1 {name=p5 lab=VSS}
