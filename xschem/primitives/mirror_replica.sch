v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet_01v8 current mirror with an nfet_01v8 replica switch MS, always on, from IN to the diode's drain DD} -120 -230 0 0 0.3 0.3 {}
T {w: finger width, l: length, diode, out1, out2: fingers a device, dummies: dummy fingers, switch_w, switch_l, switch_nf: the switch} -120 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD
W=@w
L=@l
nf=1
mult=@diode
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
W=@w
L=@l
nf=1
mult=@out1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=OUT1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
W=@w
L=@l
nf=1
mult=@out2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=OUT2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MX
W=@w
L=@l
nf=1
mult=@dummies
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS
W=@switch_w
L=@switch_l
nf=1
mult=@switch_nf
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=DD}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {iopin.sym} -100 -120 0 1 {name=p1 lab=IN}
C {iopin.sym} -100 -100 0 1 {name=p2 lab=OUT1}
C {iopin.sym} -100 -80 0 1 {name=p3 lab=OUT2}
C {iopin.sym} -100 -60 0 1 {name=p4 lab=VDD}
C {iopin.sym} -100 -40 0 1 {name=p5 lab=VSS}
