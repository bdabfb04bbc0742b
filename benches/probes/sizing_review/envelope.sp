rf_vga review probe: enable settling by the output envelope, as the enable row defines it

* the runner puts the corner's models, the sizes file and stages.spice ahead of this body
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}
ibias vdd vbn {bias_current}
venclk enclk 0 dc 0 pulse(0 {vdd} 5n 1n 1n 1 2)
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}
* -50 dBm available, so 2 mV of EMF amplitude
vsource source 0 dc 0 sin(0 {emf} 315meg)
rsource source rfin 50

xamp rfin gate vb1 out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n
+ vdd 0 vbn enclk gain2 gain1 gain0 amplifier

.nodeset v(vb1)=1 v(gate)=1

cloadp out5p 0 50f
cloadn out5n 0 50f

.save out5p out5n out1p out1n gate vb1 vbn xamp.x1.sourcep xamp.x1.sourcen

.control
tran 50p 360n 0 50p
wrdata envelope.txt v(out5p)-v(out5n) v(gate)-v(vb1) vbn vb1 v(out1p)-v(out1n)
.endc

.end
