v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 w=2.37 l=0.25 fingers=4 dummies=4"
schematic=pair_split.sch
}
V {}
S {}
E {}
T {written by python3 -m alnrfcells.schematic from pair_split.sym at the sizes of sizes.spice; do not edit} -40 -70 0 0 0.15 0.15 {}
L 4 -40 -20 40 -20 {}
L 4 -40 140 40 140 {}
L 4 -40 -20 -40 140 {}
L 4 40 -20 40 140 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D1 dir=inout}
T {D1} -35 -6 0 0 0.2 0.2 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=D2 dir=inout}
T {D2} -35 14 0 0 0.2 0.2 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=G1 dir=inout}
T {G1} -35 34 0 0 0.2 0.2 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=G2 dir=inout}
T {G2} -35 54 0 0 0.2 0.2 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=S1 dir=inout}
T {S1} -35 74 0 0 0.2 0.2 {}
L 7 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=S2 dir=inout}
T {S2} -35 94 0 0 0.2 0.2 {}
L 7 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=VSS dir=inout}
T {VSS} -35 114 0 0 0.2 0.2 {}
T {@symname} -35 -40 0 0 0.25 0.25 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
