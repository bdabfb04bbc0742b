rf_vga review probe: stage gains against frequency at code 111

* the runner puts the corner's models, the sizes file and stages.spice ahead of this body
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}
ibias vdd vbn {bias_current}
venclk enclk 0 {vdd}
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source rfin 50

xamp rfin gate vb1 out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n
+ vdd 0 vbn enclk gain2 gain1 gain0 amplifier

* long reference segment of the loads' type, for the drift guard
vreference reference 0 0.1
xreference reference 0 0 sky130_fd_pr__res_xhigh_po w={load_width} l=100 mult=1 m=1

* the res_xhigh_po body's voltage terms give the operating point a spurious root with VB1 far above
* VDD, so the bias nodes start near their level
.nodeset v(vb1)=1 v(gate)=1

cloadp out5p 0 50f
cloadn out5n 0 50f

.control
ac dec 40 10meg 1g
let g1 = db((v(out1p) - v(out1n))/(v(gate) - v(vb1)))
let g2 = db((v(out2p) - v(out2n))/(v(out1p) - v(out1n)))
let g3 = db((v(out3p) - v(out3n))/(v(out2p) - v(out2n)))
let g4 = db((v(out4p) - v(out4n))/(v(out3p) - v(out3n)))
let g5 = db((v(out5p) - v(out5n))/(v(out4p) - v(out4n)))
let total = db((v(out5p) - v(out5n))/0.5)
meas ac stage1_at30m_db find g1 at=3e+07
meas ac stage1_at100m_db find g1 at=1e+08
meas ac stage1_at315m_db find g1 at=3.15e+08
meas ac stage2_at30m_db find g2 at=3e+07
meas ac stage2_at100m_db find g2 at=1e+08
meas ac stage2_at315m_db find g2 at=3.15e+08
meas ac stage3_at30m_db find g3 at=3e+07
meas ac stage3_at100m_db find g3 at=1e+08
meas ac stage3_at315m_db find g3 at=3.15e+08
meas ac stage4_at30m_db find g4 at=3e+07
meas ac stage4_at100m_db find g4 at=1e+08
meas ac stage4_at315m_db find g4 at=3.15e+08
meas ac stage5_at30m_db find g5 at=3e+07
meas ac stage5_at100m_db find g5 at=1e+08
meas ac stage5_at315m_db find g5 at=3.15e+08
meas ac total_at30m_db find total at=3e+07
meas ac total_at100m_db find total at=1e+08
meas ac total_at315m_db find total at=3.15e+08
.endc

.end
