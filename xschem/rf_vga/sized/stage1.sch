v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by python3 -m alnrfcells.schematic from stage.sch at stage 1's sizes; do not edit} -40 -70 0 0 0.15 0.15 {}
T {stage of rf_vga: split pair, load array, ladder, tail switches, C_J and mirror} -300 -200 0 0 0.3 0.3 {}
T {stage1 to stage5 are this drawing at each stage's sizes, written by python3 -m alnrfcells.schematic} -300 -170 0 0 0.3 0.3 {}
T {C_J is two capacitors in antiparallel, so each source sees one top and one bottom plate} -300 -140 0 0 0.3 0.3 {}
C {pair1.sym} 0 0 0 0 {name=xpair}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=INP}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=INN}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=SOURCEP}
C {lab_pin.sym} -60 100 0 0 {name=l6 lab=SOURCEN}
C {lab_pin.sym} -60 120 0 0 {name=l7 lab=VSS}
C {load1.sym} 300 0 0 0 {name=xload}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 240 20 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 240 40 0 0 {name=l10 lab=OUTN}
C {lab_pin.sym} 240 60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 240 80 0 0 {name=l12 lab=VSS}
C {ladder1.sym} 600 0 0 0 {name=xladder}
C {lab_pin.sym} 540 0 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 540 20 0 0 {name=l14 lab=OUTN}
C {lab_pin.sym} 540 40 0 0 {name=l15 lab=GAIN2}
C {lab_pin.sym} 540 60 0 0 {name=l16 lab=GAIN1}
C {lab_pin.sym} 540 80 0 0 {name=l17 lab=GAIN0}
C {lab_pin.sym} 540 100 0 0 {name=l18 lab=VDD}
C {switch1.sym} 0 300 0 0 {name=xswitch}
C {lab_pin.sym} -60 300 0 0 {name=l19 lab=SOURCEP}
C {lab_pin.sym} -60 320 0 0 {name=l20 lab=SOURCEN}
C {lab_pin.sym} -60 340 0 0 {name=l21 lab=ENCLK}
C {lab_pin.sym} -60 360 0 0 {name=l22 lab=ENCLK}
C {lab_pin.sym} -60 380 0 0 {name=l23 lab=TAILP}
C {lab_pin.sym} -60 400 0 0 {name=l24 lab=TAILN}
C {lab_pin.sym} -60 420 0 0 {name=l25 lab=VSS}
C {cj1.sym} 300 300 0 0 {name=xcj}
C {lab_pin.sym} 240 300 0 0 {name=l26 lab=SOURCEP}
C {lab_pin.sym} 240 320 0 0 {name=l27 lab=SOURCEN}
C {lab_pin.sym} 240 340 0 0 {name=l28 lab=SOURCEN}
C {lab_pin.sym} 240 360 0 0 {name=l29 lab=SOURCEP}
C {lab_pin.sym} 240 380 0 0 {name=l30 lab=VSS}
C {mirror1.sym} 600 300 0 0 {name=xmirror}
C {lab_pin.sym} 540 300 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 540 320 0 0 {name=l32 lab=TAILP}
C {lab_pin.sym} 540 340 0 0 {name=l33 lab=TAILN}
C {lab_pin.sym} 540 360 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 540 380 0 0 {name=l35 lab=VSS}
C {ipin.sym} -300 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -40 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -20 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 0 0 0 {name=p5 lab=ENCLK}
C {ipin.sym} -300 20 0 0 {name=p6 lab=GAIN2}
C {ipin.sym} -300 40 0 0 {name=p7 lab=GAIN1}
C {ipin.sym} -300 60 0 0 {name=p8 lab=GAIN0}
C {ipin.sym} -300 80 0 0 {name=p9 lab=VBN}
C {iopin.sym} -300 100 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 120 0 0 {name=p11 lab=VSS}
