rf_vga review probe: gain with stage 5 sources coupled to stage 1 sources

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
ac lin 7 300meg 330meg
let gain = db((v(out5p) - v(out5n))/0.5)
let gain_g3_db = gain[3]
let gain_min_db = vecmin(gain)
let gain_max_db = vecmax(gain)
let s11_g3_db = vecmax(db(2*v(rfin) - 1))
let s5p_over_gate = abs(v(xamp.s5p)/(v(gate) - v(vb1)))[3]
let s1p_over_gate = abs(v(xamp.s1p)/(v(gate) - v(vb1)))[3]
print gain_g3_db gain_min_db gain_max_db s11_g3_db s5p_over_gate s1p_over_gate
.endc

.end
