* stand-in for rf_vga whose VB1 is held at 1.5 V, above the supply, as on the spurious root of the operating point
.subckt rf_vga RFIN OUTP OUTN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N ENCLK GAIN2 GAIN1 GAIN0 IBIAS VDD VSS
rshunt RFIN VSS 50
rgate RFIN GATE 1k
cgate GATE VSS 1f
vhigh VB1 VSS 1.5
rbias IBIAS VSS 60k

bdiff diff VSS v = 10 * 25m * tanh(v(RFIN)/25m)
boutp OUTP VSS v = 0.95 + 0.5*v(diff)
boutn OUTN VSS v = 0.95 - 0.5*v(diff)

* stage test points
rout1p OUT1P VDD 10k
rout1n OUT1N VDD 10k
rout2p OUT2P VDD 10k
rout2n OUT2N VDD 10k
rout3p OUT3P VDD 10k
rout3n OUT3N VDD 10k
rout4p OUT4P VDD 10k
rout4n OUT4N VDD 10k
.ends rf_vga
