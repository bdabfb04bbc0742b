* netlist cut short inside the first mirror subcircuit
.subckt mirror_s IN OUT1 OUT2 VSS
XMD IN IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 m=4
XM1 OUT1 IN
