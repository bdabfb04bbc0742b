* netlist cut short inside the first subcircuit
.subckt pair_s D1 D2 G1 G2 S VSS
XM1 D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=4
XM2 D2 G2
