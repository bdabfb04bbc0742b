* stand-in of rf_vga: a 50 ohm shunt and an ideal amplifier of differential gain 3, 5, 12 and 40
* for the codes 000, 001, 011 and 111, and 1000 for any other code

.subckt rf_vga RFIN OUTP OUTN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N ENCLK GAIN2 GAIN1 GAIN0 IBIAS VDD VSS
vvb1 VB1 VSS 0.6
vibias IBIAS VSS 0.6
rgate GATE VB1 20k
rin RFIN VSS 50

vcommon COMMON VSS 1
boutp OUTP COMMON V = v(RFIN, VSS)*gain(v(GAIN2, VSS) > 0.6, v(GAIN1, VSS) > 0.6, v(GAIN0, VSS) > 0.6)/2
boutn OUTN COMMON V = -v(RFIN, VSS)*gain(v(GAIN2, VSS) > 0.6, v(GAIN1, VSS) > 0.6, v(GAIN0, VSS) > 0.6)/2
.func gain(b2, b1, b0) {b2 ? (b1 && b0 ? 40 : 1000) : b1 ? (b0 ? 12 : 1000) : b0 ? 5 : 3}

rout1p OUT1P COMMON 1k
rout1n OUT1N COMMON 1k
rout2p OUT2P COMMON 1k
rout2n OUT2N COMMON 1k
rout3p OUT3P COMMON 1k
rout3n OUT3N COMMON 1k
rout4p OUT4P COMMON 1k
rout4n OUT4N COMMON 1k
.ends rf_vga
