rf_vga sizing check: tail current recovery after the ENCLK edge

* the runner puts the corner's models, the sizes file and stages.spice ahead of this body
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}
ibias vdd vbn {bias_current}
venclk enclk 0 dc 0 pulse(0 {vdd} 5n 1n 1n 1 2)
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}
vsource source 0 dc 0
rsource source rfin 50

xamp rfin gate vb1 out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n
+ vdd 0 vbn enclk gain2 gain1 gain0 amplifier

* the res_xhigh_po body's voltage terms give the operating point spurious roots with VB1 or a stage
* output far above VDD, so the bias nodes and the outputs start near their level
.nodeset v(vb1)=1 v(gate)=1
.nodeset v(out1p)=1 v(out1n)=1 v(out2p)=1 v(out2n)=1 v(out3p)=1 v(out3n)=1 v(out4p)=1 v(out4n)=1 v(out5p)=1 v(out5n)=1

cloadp out5p 0 50f
cloadn out5n 0 50f

.save vbn vb1 @m.xamp.x1.xsinkp.msky130_fd_pr__nfet_01v8[id] @m.xamp.x1.xsinkn.msky130_fd_pr__nfet_01v8[id] @m.xamp.x2.xsinkp.msky130_fd_pr__nfet_01v8[id] @m.xamp.x2.xsinkn.msky130_fd_pr__nfet_01v8[id] @m.xamp.x3.xsinkp.msky130_fd_pr__nfet_01v8[id] @m.xamp.x3.xsinkn.msky130_fd_pr__nfet_01v8[id] @m.xamp.x4.xsinkp.msky130_fd_pr__nfet_01v8[id] @m.xamp.x4.xsinkn.msky130_fd_pr__nfet_01v8[id] @m.xamp.x5.xsinkp.msky130_fd_pr__nfet_01v8[id] @m.xamp.x5.xsinkn.msky130_fd_pr__nfet_01v8[id]

.control
* tails with ENCLK held high
alter venclk dc = $&vdd_level
op
let tail_on_ua = 1e6*(@m.xamp.x1.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x1.xsinkn.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x2.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x2.xsinkn.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x3.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x3.xsinkn.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x4.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x4.xsinkn.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x5.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x5.xsinkn.msky130_fd_pr__nfet_01v8[id])
let vbn_on_v = v(vbn)
print tail_on_ua vbn_on_v

* edge at 5 ns from the operating point with ENCLK low
alter venclk dc = 0
tran 50p 105n 0 50p
let tail = @m.xamp.x1.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x1.xsinkn.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x2.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x2.xsinkn.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x3.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x3.xsinkn.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x4.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x4.xsinkn.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x5.xsinkp.msky130_fd_pr__nfet_01v8[id] + @m.xamp.x5.xsinkn.msky130_fd_pr__nfet_01v8[id]
wrdata enable.txt tail vbn vb1
let tail_end_ua = 1e6*tail[length(tail) - 1]
print tail_end_ua
.endc

.end
