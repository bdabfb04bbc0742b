rf_vga p1db testbench: input stepped by 2 dB from -45 dBm at code 000, with the ac gain as the small-signal value
.csparam vdd_level={vdd}
* the guard lets a net stand 1 uV (vntol) beyond the supply, because a stage output with ENCLK low sits at
* VDD and can read a rounding error above it
.csparam guard_margin=1u

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
venclk enclk 0 {vdd}
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

* EMF of -45 dBm available from 50 ohm, 2 dB up at each step of four carrier periods; the steps
* change at zero crossings of the carrier, so the source stays continuous
.param carrier=315meg
.param dwell={4/carrier}
bstep emf 0 v = 3.55656m*pow(10, 0.1*floor(time/{dwell}))*sin(2*pi*{carrier}*time)
vsource source emf dc 0 ac 1
rsource source rfin 50

xdut rfin outp outn out1p out1n out2p out2n out3p out3n out4p out4n enclk gain2 gain1 gain0 ibias vdd 0 rf_vga
cloadp outp 0 50f
cloadn outn 0 50f

* the res_xhigh_po body's voltage terms give the operating point spurious roots with VB1 or a stage
* output far above VDD, so these nodes start near their level and every operating point is checked
.nodeset v(xdut.vb1)=1 v(xdut.gate)=1
+ v(out1p)=1 v(out1n)=1 v(out2p)=1 v(out2n)=1 v(out3p)=1 v(out3n)=1 v(out4p)=1 v(out4n)=1 v(outp)=1 v(outn)=1
.save outp outn out1p out1n out2p out2n out3p out3n out4p out4n xdut.vb1 ibias

.control
set wr_singlescale
set wr_vecnames

* small-signal gain, over half the EMF; the first step can itself be compressed at the cold corners
op
foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
  let voltage = v($net)
  if voltage < -guard_margin or voltage > vdd_level + guard_margin
    echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V at the operating point"
    quit 1
  end
end
ac lin 1 315meg 315meg
let gain = db((v(outp) - v(outn))/0.5)
echo "gain_ac_db = $&gain"

* 16 steps of four periods, -45 to -15 dBm; the post script says so when the last one falls short of
* compression
tran 50p 203.2n 0 50p
foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
  let voltage = v($net)[0]
  if voltage < -guard_margin or voltage > vdd_level + guard_margin
    echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V at the start of the transient"
    quit 1
  end
end
wrdata p1db.txt v(outp)-v(outn)
.endc

.end
