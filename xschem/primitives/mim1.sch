v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MIM array of one capacitor: C1 of cap_mim_m3_1 units in a grid, CD the dummies; c0 is the top plate} -120 -190 0 0 0.3 0.3 {}
T {w, l: unit size in um, n1: units of the capacitor, dummies: dummy units, both plates on VSS} -120 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=@w L=@l MF=@n1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=T1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CD model=cap_mim_m3_1 W=@w L=@l MF=@dummies spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=VSS}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=T1}
C {iopin.sym} -100 -80 0 1 {name=p2 lab=B1}
C {iopin.sym} -100 -60 0 1 {name=p3 lab=VSS}
