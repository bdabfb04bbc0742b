* stand-in of rf_vga: a 50 ohm shunt resistor, the only noise, ahead of a noiseless amplifier of gain 10

.subckt rf_vga RFIN OUTP OUTN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N ENCLK GAIN2 GAIN1 GAIN0 IBIAS VDD VSS
vvb1 VB1 VSS 0.6
vibias IBIAS VSS 0.6
rgate GATE VB1 20k noisy=0
rin RFIN VSS 50

vcommon COMMON VSS 1
eoutp OUTP COMMON RFIN VSS 5
eoutn OUTN COMMON RFIN VSS -5

rout1p OUT1P COMMON 1k noisy=0
rout1n OUT1N COMMON 1k noisy=0
rout2p OUT2P COMMON 1k noisy=0
rout2n OUT2N COMMON 1k noisy=0
rout3p OUT3P COMMON 1k noisy=0
rout3n OUT3N COMMON 1k noisy=0
rout4p OUT4P COMMON 1k noisy=0
rout4n OUT4N COMMON 1k noisy=0
.ends rf_vga
