* stand-in of rf_vga: five stages of the kit's res_xhigh_po loads, in the geometry of the sizes file,
* driven by noiseless transconductors of 3.1 mS, 174 uS, 58 uS, 58 uS and 72.5 uS; each load carries
* an ideal sink for a drop of about 0.2 V, and the input is a noiseless 50 ohm shunt
.param sheet_current={0.2*(load_width - 0.08)/2000}

.subckt rf_vga RFIN OUTP OUTN OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N ENCLK GAIN2 GAIN1 GAIN0 IBIAS VDD VSS
vvb1 VB1 VSS 0.6
vibias IBIAS VSS 0.6
rgate GATE VB1 20k noisy=0
rin RFIN VSS 50 noisy=0

xload1p VDD OUT1P VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage1_load_length} mult={stage1_load_segments} m={stage1_load_segments}
xload1n VDD OUT1N VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage1_load_length} mult={stage1_load_segments} m={stage1_load_segments}
isink1p OUT1P VSS {sheet_current*stage1_load_segments/stage1_load_length}
isink1n OUT1N VSS {sheet_current*stage1_load_segments/stage1_load_length}
g1p OUT1P VSS RFIN VSS 3.1m
g1n OUT1N VSS VSS RFIN 3.1m

xload2p VDD OUT2P VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage2_load_length} mult={stage2_load_segments} m={stage2_load_segments}
xload2n VDD OUT2N VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage2_load_length} mult={stage2_load_segments} m={stage2_load_segments}
isink2p OUT2P VSS {sheet_current*stage2_load_segments/stage2_load_length}
isink2n OUT2N VSS {sheet_current*stage2_load_segments/stage2_load_length}
g2p OUT2P VSS OUT1P OUT1N 174u
g2n OUT2N VSS OUT1N OUT1P 174u

xload3p VDD OUT3P VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage3_load_length} mult={stage3_load_segments} m={stage3_load_segments}
xload3n VDD OUT3N VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage3_load_length} mult={stage3_load_segments} m={stage3_load_segments}
isink3p OUT3P VSS {sheet_current*stage3_load_segments/stage3_load_length}
isink3n OUT3N VSS {sheet_current*stage3_load_segments/stage3_load_length}
g3p OUT3P VSS OUT2P OUT2N 58u
g3n OUT3N VSS OUT2N OUT2P 58u

xload4p VDD OUT4P VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage4_load_length} mult={stage4_load_segments} m={stage4_load_segments}
xload4n VDD OUT4N VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage4_load_length} mult={stage4_load_segments} m={stage4_load_segments}
isink4p OUT4P VSS {sheet_current*stage4_load_segments/stage4_load_length}
isink4n OUT4N VSS {sheet_current*stage4_load_segments/stage4_load_length}
g4p OUT4P VSS OUT3P OUT3N 58u
g4n OUT4N VSS OUT3N OUT3P 58u

xload5p VDD OUTP VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage5_load_length} mult={stage5_load_segments} m={stage5_load_segments}
xload5n VDD OUTN VSS sky130_fd_pr__res_xhigh_po w={load_width} l={stage5_load_length} mult={stage5_load_segments} m={stage5_load_segments}
isink5p OUTP VSS {sheet_current*stage5_load_segments/stage5_load_length}
isink5n OUTN VSS {sheet_current*stage5_load_segments/stage5_load_length}
g5p OUTP VSS OUT4P OUT4N 72.5u
g5n OUTN VSS OUT4N OUT4P 72.5u
.ends rf_vga
