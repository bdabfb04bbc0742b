rf_vga sizing check: noise at 315 MHz, code 111, from .noise on the sized chain

* the runner puts the corner's models, the sizes file and stages.spice ahead of this body
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}
ibias vdd vbn {bias_current}
venclk enclk 0 {vdd}
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}
vsource source 0 dc 0 ac 1
* the source resistor is noiseless, so the figure is the amplifier's own
rsource source rfin 50 noisy=0

xamp rfin gate vb1 out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n
+ vdd 0 vbn enclk gain2 gain1 gain0 amplifier

* the res_xhigh_po body's voltage terms give the operating point spurious roots with VB1 or a stage
* output far above VDD, so the bias nodes and the outputs start near their level
.nodeset v(vb1)=1 v(gate)=1
.nodeset v(out1p)=1 v(out1n)=1 v(out2p)=1 v(out2n)=1 v(out3p)=1 v(out3n)=1 v(out4p)=1 v(out4n)=1 v(out5p)=1 v(out5n)=1

cloadp out5p 0 50f
cloadn out5n 0 50f

.control
noise v(out5p,out5n) vsource lin 1 315meg 315meg 1
let inoise_v = inoise_spectrum
print inoise_v
print all > contributions.txt
.endc

.end
