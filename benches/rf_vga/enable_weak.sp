rf_vga enable testbench at -90 dBm: output envelope after the ENCLK edge at code 111, with the ac gain to check it against
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
venclk enclk 0 dc 0 pulse(0 {vdd} 5n 1n 1n 1 2)
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}

* -90 dBm available from 50 ohm, 10 uV peak
vsource source 0 dc 0 ac 1 sin(0 20u 315meg)
rsource source rfin 50

xdut rfin outp outn out1p out1n out2p out2n out3p out3n out4p out4n enclk gain2 gain1 gain0 ibias vdd 0 rf_vga
cloadp outp 0 50f
cloadn outn 0 50f

* the res_xhigh_po body's voltage terms give the operating point a spurious root with VB1 far above
* VDD, so the bias nodes start near their level and every operating point is checked
.nodeset v(xdut.vb1)=1 v(xdut.gate)=1
.save outp outn xdut.vb1 ibias

.control
set wr_singlescale
set wr_vecnames

* code 111
tran 50p 360n 0 50p
let vb1_start = v(xdut.vb1)[0]
let ibias_start = v(ibias)[0]
if (vb1_start < 0) | (vb1_start > vdd_level) | (ibias_start < 0) | (ibias_start > vdd_level)
  echo "bias guard: VB1 $&vb1_start V, IBIAS $&ibias_start V at the start of the transient at code 111"
  quit 1
end
wrdata enable_111.txt v(outp)-v(outn)

* ac gain with ENCLK high, over half the EMF
alter venclk dc = $&vdd_level
op
let vb1_op = v(xdut.vb1)
let ibias_op = v(ibias)
if (vb1_op < 0) | (vb1_op > vdd_level) | (ibias_op < 0) | (ibias_op > vdd_level)
  echo "bias guard: VB1 $&vb1_op V, IBIAS $&ibias_op V at the operating point with ENCLK high, code 111"
  quit 1
end
ac lin 1 315meg 315meg
let gain = db((v(outp) - v(outn))/0.5)
echo "gain_ac_111_db = $&gain"
.endc

.end
