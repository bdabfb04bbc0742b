v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interdigitated pair, split source: M1 and M2 in ABBA order, MD the dummies at the ends and at each break} -120 -190 0 0 0.3 0.3 {}
T {w: finger width, l: length, fingers: fingers a device, dummies: dummy fingers} -120 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=@w
L=@l
nf=1
mult=@fingers
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2
W=@w
L=@l
nf=1
mult=@fingers
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MD
W=@w
L=@l
nf=1
mult=@dummies
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=D2}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=S2}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=D1}
C {iopin.sym} -100 -80 0 1 {name=p2 lab=D2}
C {iopin.sym} -100 -60 0 1 {name=p3 lab=G1}
C {iopin.sym} -100 -40 0 1 {name=p4 lab=G2}
C {iopin.sym} -100 -20 0 1 {name=p5 lab=S1}
C {iopin.sym} -100 0 0 1 {name=p6 lab=S2}
C {iopin.sym} -100 20 0 1 {name=p7 lab=VSS}
