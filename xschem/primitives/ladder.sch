v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched-PMOS ladder: M1, M2 and M3 in parallel from A to B, each switched on by its gate low, bodies on VDD} -120 -190 0 0 0.3 0.3 {}
T {l: length, w1 to w3: finger width of each segment, nf1 to nf3: its fingers} -120 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=@w1
L=@l
nf=1
mult=@nf1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2
W=@w2
L=@l
nf=1
mult=@nf2
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=B}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M3
W=@w3
L=@l
nf=1
mult=@nf3
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=A}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=G3}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=B}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
C {iopin.sym} -100 -120 0 1 {name=p1 lab=A}
C {iopin.sym} -100 -100 0 1 {name=p2 lab=B}
C {iopin.sym} -100 -80 0 1 {name=p3 lab=G1}
C {iopin.sym} -100 -60 0 1 {name=p4 lab=G2}
C {iopin.sym} -100 -40 0 1 {name=p5 lab=G3}
C {iopin.sym} -100 -20 0 1 {name=p6 lab=VDD}
