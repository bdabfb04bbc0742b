v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rf_vga: 315 MHz low-noise variable-gain amplifier, five differential stages from the alnrfcells primitives} -400 -300 0 0 0.4 0.4 {}
T {the sized symbols are written by python3 -m alnrfcells.schematic from sizes.spice} -400 -260 0 0 0.3 0.3 {}
T {RSH terminates RFIN to VSS, CC couples it to GATE, RB biases GATE from VB1, and GATE_REF, stage 1's reference gate, has its own RB and a capacitor like CC} -400 -230 0 0 0.3 0.3 {}
T {IBIAS is the VBN line of the six mirrors; OUT1P to OUT4N are test points} -400 -200 0 0 0.3 0.3 {}
C {shunt.sym} 0 0 0 0 {name=xshunt}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=RFIN}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=RFIN}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=VSS}
C {mim_input.sym} 0 200 0 0 {name=xcoupling}
C {lab_pin.sym} -60 200 0 0 {name=l87 lab=GATE}
C {lab_pin.sym} -60 220 0 0 {name=l88 lab=RFIN}
C {lab_pin.sym} -60 240 0 0 {name=l89 lab=VB1}
C {lab_pin.sym} -60 260 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} -60 280 0 0 {name=l91 lab=GATE_REF}
C {lab_pin.sym} -60 300 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} -60 320 0 0 {name=l93 lab=VSS}
C {bias_resistor.sym} 0 400 0 0 {name=xbias}
C {lab_pin.sym} -60 400 0 0 {name=l11 lab=VB1}
C {lab_pin.sym} -60 420 0 0 {name=l12 lab=RB_MID}
C {lab_pin.sym} -60 440 0 0 {name=l13 lab=RB_MID}
C {lab_pin.sym} -60 460 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} -60 480 0 0 {name=l15 lab=VSS}
C {bias_resistor.sym} 0 550 0 0 {name=xbias_ref}
C {lab_pin.sym} -60 550 0 0 {name=l94 lab=VB1}
C {lab_pin.sym} -60 570 0 0 {name=l95 lab=RB_REF_MID}
C {lab_pin.sym} -60 590 0 0 {name=l96 lab=RB_REF_MID}
C {lab_pin.sym} -60 610 0 0 {name=l97 lab=GATE_REF}
C {lab_pin.sym} -60 630 0 0 {name=l98 lab=VSS}
C {replica_load.sym} 300 0 0 0 {name=xreplica_load}
C {lab_pin.sym} 240 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 240 20 0 0 {name=l17 lab=VB1}
C {lab_pin.sym} 240 40 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 240 60 0 0 {name=l19 lab=VB1}
C {lab_pin.sym} 240 80 0 0 {name=l20 lab=VSS}
C {replica.sym} 300 200 0 0 {name=xreplica}
C {lab_pin.sym} 240 200 0 0 {name=l21 lab=VB1}
C {lab_pin.sym} 240 220 0 0 {name=l22 lab=REPLICA_SOURCE}
C {lab_pin.sym} 240 240 0 0 {name=l23 lab=VB1}
C {lab_pin.sym} 240 260 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 240 280 0 0 {name=l25 lab=REPLICA_SOURCE}
C {lab_pin.sym} 240 300 0 0 {name=l26 lab=REPLICA_TAIL}
C {lab_pin.sym} 240 320 0 0 {name=l27 lab=VSS}
C {mirror_bias.sym} 300 400 0 0 {name=xmirror_bias}
C {lab_pin.sym} 240 400 0 0 {name=l28 lab=IBIAS}
C {lab_pin.sym} 240 420 0 0 {name=l29 lab=REPLICA_TAIL}
C {lab_pin.sym} 240 440 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 240 460 0 0 {name=l31 lab=VSS}
C {stage1.sym} 600 700 0 0 {name=x1}
C {lab_pin.sym} 520 700 0 0 {name=l32 lab=GATE}
C {lab_pin.sym} 520 720 0 0 {name=l33 lab=GATE_REF}
C {lab_pin.sym} 520 740 0 0 {name=l34 lab=ENCLK}
C {lab_pin.sym} 520 760 0 0 {name=l35 lab=GAIN2}
C {lab_pin.sym} 520 780 0 0 {name=l36 lab=GAIN1}
C {lab_pin.sym} 520 800 0 0 {name=l37 lab=GAIN0}
C {lab_pin.sym} 520 820 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 520 840 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 520 860 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 680 700 0 1 {name=l41 lab=OUT1P}
C {lab_pin.sym} 680 720 0 1 {name=l42 lab=OUT1N}
C {stage2.sym} 900 700 0 0 {name=x2}
C {lab_pin.sym} 820 700 0 0 {name=l43 lab=OUT1P}
C {lab_pin.sym} 820 720 0 0 {name=l44 lab=OUT1N}
C {lab_pin.sym} 820 740 0 0 {name=l45 lab=ENCLK}
C {lab_pin.sym} 820 760 0 0 {name=l46 lab=GAIN2}
C {lab_pin.sym} 820 780 0 0 {name=l47 lab=GAIN1}
C {lab_pin.sym} 820 800 0 0 {name=l48 lab=GAIN0}
C {lab_pin.sym} 820 820 0 0 {name=l49 lab=IBIAS}
C {lab_pin.sym} 820 840 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 820 860 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 980 700 0 1 {name=l52 lab=OUT2P}
C {lab_pin.sym} 980 720 0 1 {name=l53 lab=OUT2N}
C {stage3.sym} 1200 700 0 0 {name=x3}
C {lab_pin.sym} 1120 700 0 0 {name=l54 lab=OUT2P}
C {lab_pin.sym} 1120 720 0 0 {name=l55 lab=OUT2N}
C {lab_pin.sym} 1120 740 0 0 {name=l56 lab=ENCLK}
C {lab_pin.sym} 1120 760 0 0 {name=l57 lab=GAIN2}
C {lab_pin.sym} 1120 780 0 0 {name=l58 lab=GAIN1}
C {lab_pin.sym} 1120 800 0 0 {name=l59 lab=GAIN0}
C {lab_pin.sym} 1120 820 0 0 {name=l60 lab=IBIAS}
C {lab_pin.sym} 1120 840 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1120 860 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1280 700 0 1 {name=l63 lab=OUT3P}
C {lab_pin.sym} 1280 720 0 1 {name=l64 lab=OUT3N}
C {stage4.sym} 1500 700 0 0 {name=x4}
C {lab_pin.sym} 1420 700 0 0 {name=l65 lab=OUT3P}
C {lab_pin.sym} 1420 720 0 0 {name=l66 lab=OUT3N}
C {lab_pin.sym} 1420 740 0 0 {name=l67 lab=ENCLK}
C {lab_pin.sym} 1420 760 0 0 {name=l68 lab=GAIN2}
C {lab_pin.sym} 1420 780 0 0 {name=l69 lab=GAIN1}
C {lab_pin.sym} 1420 800 0 0 {name=l70 lab=GAIN0}
C {lab_pin.sym} 1420 820 0 0 {name=l71 lab=IBIAS}
C {lab_pin.sym} 1420 840 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1420 860 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1580 700 0 1 {name=l74 lab=OUT4P}
C {lab_pin.sym} 1580 720 0 1 {name=l75 lab=OUT4N}
C {stage5.sym} 1800 700 0 0 {name=x5}
C {lab_pin.sym} 1720 700 0 0 {name=l76 lab=OUT4P}
C {lab_pin.sym} 1720 720 0 0 {name=l77 lab=OUT4N}
C {lab_pin.sym} 1720 740 0 0 {name=l78 lab=ENCLK}
C {lab_pin.sym} 1720 760 0 0 {name=l79 lab=GAIN2}
C {lab_pin.sym} 1720 780 0 0 {name=l80 lab=GAIN1}
C {lab_pin.sym} 1720 800 0 0 {name=l81 lab=GAIN0}
C {lab_pin.sym} 1720 820 0 0 {name=l82 lab=IBIAS}
C {lab_pin.sym} 1720 840 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 1720 860 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1880 700 0 1 {name=l85 lab=OUTP}
C {lab_pin.sym} 1880 720 0 1 {name=l86 lab=OUTN}
C {ipin.sym} -400 -130 0 0 {name=p1 lab=RFIN}
C {opin.sym} -400 -110 0 0 {name=p2 lab=OUTP}
C {opin.sym} -400 -90 0 0 {name=p3 lab=OUTN}
C {opin.sym} -400 -70 0 0 {name=p4 lab=OUT1P}
C {opin.sym} -400 -50 0 0 {name=p5 lab=OUT1N}
C {opin.sym} -400 -30 0 0 {name=p6 lab=OUT2P}
C {opin.sym} -400 -10 0 0 {name=p7 lab=OUT2N}
C {opin.sym} -400 10 0 0 {name=p8 lab=OUT3P}
C {opin.sym} -400 30 0 0 {name=p9 lab=OUT3N}
C {opin.sym} -400 50 0 0 {name=p10 lab=OUT4P}
C {opin.sym} -400 70 0 0 {name=p11 lab=OUT4N}
C {ipin.sym} -400 90 0 0 {name=p12 lab=ENCLK}
C {ipin.sym} -400 110 0 0 {name=p13 lab=GAIN2}
C {ipin.sym} -400 130 0 0 {name=p14 lab=GAIN1}
C {ipin.sym} -400 150 0 0 {name=p15 lab=GAIN0}
C {ipin.sym} -400 170 0 0 {name=p16 lab=IBIAS}
C {iopin.sym} -400 190 0 0 {name=p17 lab=VDD}
C {iopin.sym} -400 210 0 0 {name=p18 lab=VSS}
