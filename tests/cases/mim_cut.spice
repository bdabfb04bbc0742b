* netlist cut short inside the first MIM array
.subckt mim_s T1 B1 T2 B2 VSS
XC1 T1 B1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=2
XC2 T2
