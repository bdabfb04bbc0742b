* stand-in of rf_vga whose VB1, IBIAS and stage outputs sit at guard_vb1, guard_ibias and guard_common, but the
* output numbered guard_output (1 to 10 for OUT1P, OUT1N .. OUT4N, OUTP, OUTN) at guard_level;
* VB1 moves by guard_disabled_shift with ENCLK low and by guard_top_shift with GAIN2 high
.param guard_vb1=0.6 guard_ibias=0.6 guard_common=1 guard_output=0 guard_level=1 guard_disabled_shift=0 guard_top_shift=0

.subckt rf_vga RFIN OUTP OUTN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N ENCLK GAIN2 GAIN1 GAIN0 IBIAS VDD VSS
bvb1 VB1 VSS V = guard_vb1 + (v(ENCLK, VSS) < 0.6 ? guard_disabled_shift : 0) + (v(GAIN2, VSS) > 0.6 ? guard_top_shift : 0)
vibias IBIAS VSS {guard_ibias}
rgate GATE VB1 20k
rin RFIN VSS 75

* stage outputs, picked by distance because numparam can hand 3 to a B-source as 3 + 4e-16
bout1p OUT1P VSS V = abs(guard_output - 1) < 0.5 ? guard_level : guard_common
bout1n OUT1N VSS V = abs(guard_output - 2) < 0.5 ? guard_level : guard_common
bout2p OUT2P VSS V = abs(guard_output - 3) < 0.5 ? guard_level : guard_common
bout2n OUT2N VSS V = abs(guard_output - 4) < 0.5 ? guard_level : guard_common
bout3p OUT3P VSS V = abs(guard_output - 5) < 0.5 ? guard_level : guard_common
bout3n OUT3N VSS V = abs(guard_output - 6) < 0.5 ? guard_level : guard_common
bout4p OUT4P VSS V = abs(guard_output - 7) < 0.5 ? guard_level : guard_common
bout4n OUT4N VSS V = abs(guard_output - 8) < 0.5 ? guard_level : guard_common

* OUTP and OUTN moved by the input
bcommonp COMMONP VSS V = abs(guard_output - 9) < 0.5 ? guard_level : guard_common
bcommonn COMMONN VSS V = abs(guard_output - 10) < 0.5 ? guard_level : guard_common
eoutp OUTP COMMONP RFIN VSS 1
eoutn OUTN COMMONN RFIN VSS -1
.ends rf_vga
