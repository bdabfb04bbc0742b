rf_vga review probe: operating point without the nodeset, ENCLK high and low, every node printed

* the runner puts the corner's models, the sizes file and stages.spice ahead of this body
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}
ibias vdd vbn {bias_current}
venclk enclk 0 {enclk_level}
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}
vsource source 0 dc 0
rsource source rfin 50

xamp rfin gate vb1 out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n
+ vdd 0 vbn enclk gain2 gain1 gain0 amplifier

cloadp out5p 0 50f
cloadn out5n 0 50f

.control
op
let idd_ua = -1e6*i(vsupply)
print idd_ua
print all > nodes.txt
.endc

.end
