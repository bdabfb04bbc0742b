v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 w=10 l=10 n1=24 dummies=24"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 60 40 60 {}
L 4 -40 -20 -40 60 {}
L 4 40 -20 40 60 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=T1 dir=inout}
T {T1} -35 -6 0 0 0.2 0.2 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=B1 dir=inout}
T {B1} -35 14 0 0 0.2 0.2 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {VSS} -35 34 0 0 0.2 0.2 {}
T {@symname} -35 -40 0 0 0.25 0.25 {}
T {@name} 45 -40 0 0 0.2 0.2 {}
