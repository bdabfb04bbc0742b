* hand-made stage netlist in the extractor's format, round values
.subckt stage INP INN OUTP OUTN ENCLK GAIN2 GAIN1 GAIN0 VBN VDD VSS
X0 OUTN__label1xt0 INP__label2xt0 SOURCEP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3
+ w=2 l=0.25
X1 OUTP__label0xt0 INN SOURCEN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.25
Rw0 OUTP OUTP__label0xn1 2.5
Rw1 OUTP__label0xn1 OUTP__label0xt0 80
Rw2 OUTN OUTN__label1xt0 80
Rw3 INP INP__label2xt0 80
* a capacitor inside OUTP, left out
Cw0 OUTP OUTP__label0xn1 9e-15
Cw1 OUTP VSS 2e-15
Cw2 OUTP__label0xn1 VDD 1e-15
Cw3 OUTP__label0xt0 OUTN__label1xt0 5e-16
Cw4 OUTP INP__label2xt0 2.5e-16
Cw5 OUTN VSS 1.5e-15
* OUTP_tap has one underscore, so it is a net of its own
Cw6 OUTN OUTP_tap 1.25e-16
Cw7 OUTN__label1xt0 xpair_n 6.25e-17
Cw8 INP INN 2e-16
Cw9 INP__label2xt0 VSS 7.5e-16
Cw10 INN VSS 5e-16
.ends stage
.end
