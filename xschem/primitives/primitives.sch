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
C {mirror_s.sym} 100 600 0 0 {name=x7}
C {mirror_m.sym} 300 600 0 0 {name=x8}
C {mirror_l.sym} 500 600 0 0 {name=x9}
C {resistors_s.sym} 100 900 0 0 {name=x10}
C {resistors_m.sym} 300 900 0 0 {name=x11}
C {resistors_l.sym} 500 900 0 0 {name=x12}
C {mim_s.sym} 100 1200 0 0 {name=x13}
C {mim_m.sym} 300 1200 0 0 {name=x14}
C {mim_l.sym} 500 1200 0 0 {name=x15}
C {ring_p_s.sym} 100 1500 0 0 {name=x16}
C {ring_p_m.sym} 300 1500 0 0 {name=x17}
C {ring_p_l.sym} 500 1500 0 0 {name=x18}
C {ring_n_s.sym} 100 1800 0 0 {name=x19}
C {ring_n_m.sym} 300 1800 0 0 {name=x20}
C {ring_n_l.sym} 500 1800 0 0 {name=x21}
C {ladder_s.sym} 100 2100 0 0 {name=xladder1}
C {ladder_m.sym} 300 2100 0 0 {name=xladder2}
C {ladder_l.sym} 500 2100 0 0 {name=xladder3}
