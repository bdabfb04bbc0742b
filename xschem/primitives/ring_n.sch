v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n-well guard ring: an n-tap ring on VDD around M1, the test device, in the ring's n-well} -120 -190 0 0 0.3 0.3 {}
T {w: width, l: length of the test device} -120 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=@w
L=@l
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=D}
C {iopin.sym} -100 -80 0 1 {name=p2 lab=G}
C {iopin.sym} -100 -60 0 1 {name=p3 lab=S}
C {iopin.sym} -100 -40 0 1 {name=p4 lab=VDD}
