* stand-in for rf_vga: a carrier burst whose gain follows an RC from ENCLK, 10 ns at code 111 (40 dB)
* and 20 ns at code 000 (20 dB), through a tanh limit of 2 mV at the input, on a 10 mV differential DC
* that relaxes with 10 ns
.subckt rf_vga RFIN OUTP OUTN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N ENCLK GAIN2 GAIN1 GAIN0 IBIAS VDD VSS
rshunt RFIN VSS 50
rgate RFIN GATE 1k
cgate GATE VSS 1f
rtop VDD VB1 10k
rbottom VB1 VSS 10k
rbias IBIAS VSS 60k

* gain envelopes
rfast ENCLK fast 10k
cfast fast VSS 1p
rslow ENCLK slow 20k
cslow slow VSS 1p

bdiff diff VSS v = (v(GAIN0) > 0.6 ? 100*v(fast) : 10*v(slow)) / v(VDD) * 2m * tanh(v(RFIN)/2m)
+ + 10m * (1 - v(fast)/v(VDD))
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
