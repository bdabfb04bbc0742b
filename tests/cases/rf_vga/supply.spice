* stand-in of rf_vga: 250 uA from VDD with ENCLK high and 3 uA with it low, besides IBIAS, and
* stage outputs 2, 1, 7, 3 and 5 mV apart, OUT3P below OUT3N by the most

.subckt rf_vga RFIN OUTP OUTN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N ENCLK GAIN2 GAIN1 GAIN0 IBIAS VDD VSS
vvb1 VB1 VSS 0.6
vibias IBIAS VSS 0.6
rgate GATE VB1 20k
rin RFIN VSS 75
bsupply VDD VSS I = v(ENCLK, VSS) > 0.6 ? 250u : 3u

vout1p OUT1P VSS 1.000
vout1n OUT1N VSS 1.002
vout2p OUT2P VSS 1.001
vout2n OUT2N VSS 1.000
vout3p OUT3P VSS 0.993
vout3n OUT3N VSS 1.000
vout4p OUT4P VSS 1.003
vout4n OUT4N VSS 1.000
voutp OUTP VSS 1.005
voutn OUTN VSS 1.000
.ends rf_vga
