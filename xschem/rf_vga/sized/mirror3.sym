v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 w=2 l=0.5 diode=2 out1=16 out2=16 dummies=2 switch_w=1 switch_l=8 switch_nf=1"
schematic=mirror_replica.sch
}
V {}
S {}
E {}
T {written by python3 -m alnrfcells.schematic from mirror_replica.sym at the sizes of sizes.spice; do not edit} -40 -70 0 0 0.15 0.15 {}
L 4 -40 -20 40 -20 {}
L 4 -40 100 40 100 {}
L 4 -40 -20 -40 100 {}
L 4 40 -20 40 100 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=inout}
T {IN} -35 -6 0 0 0.2 0.2 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=OUT1 dir=inout}
T {OUT1} -35 14 0 0 0.2 0.2 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=OUT2 dir=inout}
T {OUT2} -35 34 0 0 0.2 0.2 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VDD dir=inout}
T {VDD} -35 54 0 0 0.2 0.2 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
T {VSS} -35 74 0 0 0.2 0.2 {}
T {@symname} -35 -40 0 0 0.25 0.25 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
