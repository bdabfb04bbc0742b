v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 kind=res_xhigh_po w=0.35 l=10.2 segments=4 dummies=2"
schematic=resistors.sch
extra="kind"
}
V {}
S {}
E {}
T {written by python3 -m alnrfcells.schematic from resistors.sym at the sizes of sizes.spice; do not edit} -40 -70 0 0 0.15 0.15 {}
L 4 -40 -20 40 -20 {}
L 4 -40 100 40 100 {}
L 4 -40 -20 -40 100 {}
L 4 40 -20 40 100 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A1 dir=inout}
T {A1} -35 -6 0 0 0.2 0.2 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=A2 dir=inout}
T {A2} -35 14 0 0 0.2 0.2 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=B1 dir=inout}
T {B1} -35 34 0 0 0.2 0.2 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=B2 dir=inout}
T {B2} -35 54 0 0 0.2 0.2 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
T {VSS} -35 74 0 0 0.2 0.2 {}
T {@symname} -35 -40 0 0 0.25 0.25 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
