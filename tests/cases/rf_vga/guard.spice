* stand-in of rf_vga whose VB1, IBIAS and stage outputs sit at guard_vb1, guard_ibias and guard_common;
* VB1 moves by guard_disabled_shift with ENCLK low and by guard_top_shift with GAIN2 high
.param guard_vb1=0.6 guard_ibias=0.6 guard_common=1 guard_disabled_shift=0 guard_top_shift=0

.subckt rf_vga RFIN OUTP OUTN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N ENCLK GAIN2 GAIN1 GAIN0 IBIAS VDD VSS
bvb1 VB1 VSS V = guard_vb1 + (v(ENCLK, VSS) < 0.6 ? guard_disabled_shift : 0) + (v(GAIN2, VSS) > 0.6 ? guard_top_shift : 0)
vibias IBIAS VSS {guard_ibias}
rgate GATE VB1 20k
rin RFIN VSS 75

* OUTP and OUTN moved by the input
vcommon COMMON VSS {guard_common}
eoutp OUTP COMMON RFIN VSS 1
eoutn OUTN COMMON RFIN VSS -1
rout1p OUT1P COMMON 1k
rout1n OUT1N COMMON 1k
rout2p OUT2P COMMON 1k
rout2n OUT2N COMMON 1k
rout3p OUT3P COMMON 1k
rout3n OUT3N COMMON 1k
rout4p OUT4P COMMON 1k
rout4n OUT4N COMMON 1k
.ends rf_vga
