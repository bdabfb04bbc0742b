v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every sized primitive, netlisted together for LVS} 0 -100 0 0 0.3 0.3 {}
C {pair_s.sym} 100 0 0 0 {name=x1}
C {pair_m.sym} 300 0 0 0 {name=x2}
C {pair_l.sym} 500 0 0 0 {name=x3}
C {pair_split_s.sym} 100 300 0 0 {name=x4}
C {pair_split_m.sym} 300 300 0 0 {name=x5}
C {pair_split_l.sym} 500 300 0 0 {name=x6}
C {mim_s.sym} 100 600 0 0 {name=xmim_s}
C {mim_m.sym} 300 600 0 0 {name=xmim_m}
C {mim_l.sym} 500 600 0 0 {name=xmim_l}
