rf_vga enable testbench: output envelope after the ENCLK edge at codes 111 and 000, with the ac gain to check it against
.csparam vdd_level={vdd}
* the guard lets a net stand 1 uV (vntol) beyond the supply, because a stage output with ENCLK low sits at
* VDD and can read a rounding error above it
.csparam guard_margin=1u
* a mismatch sample runs code 111 alone, and its code-000 run is left to the crossings run outside CI
.csparam mismatch_sample={MC_MM_SWITCH}

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
venclk enclk 0 dc 0 pulse(0 {vdd} 5n 1n 1n 1 2)
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}

* -75 dBm available from 50 ohm, 56.234 uV peak
vsource source 0 dc 0 ac 1 sin(0 112.468u 315meg)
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

* code 111
tran 50p 360n 0 50p
foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
  let voltage = v($net)[0]
  if voltage < -guard_margin or voltage > vdd_level + guard_margin
    echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V at the start of the transient at code 111"
    quit 1
  end
end
wrdata enable_111.txt v(outp)-v(outn)

* code 000, at a corner
if mismatch_sample = 0
  alter vgain2 dc = 0
  alter vgain1 dc = 0
  alter vgain0 dc = 0
  tran 50p 360n 0 50p
  foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
    let voltage = v($net)[0]
    if voltage < -guard_margin or voltage > vdd_level + guard_margin
      echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V at the start of the transient at code 000"
      quit 1
    end
  end
  wrdata enable_000.txt v(outp)-v(outn)
end

* ac gain with ENCLK high, over half the EMF, code 000 then 111
alter vgain2 dc = 0
alter vgain1 dc = 0
alter vgain0 dc = 0
alter venclk dc = $&vdd_level
op
foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
  let voltage = v($net)
  if voltage < -guard_margin or voltage > vdd_level + guard_margin
    echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V at the operating point with ENCLK high, code 000"
    quit 1
  end
end
ac lin 1 315meg 315meg
let gain = db((v(outp) - v(outn))/0.5)
echo "gain_ac_000_db = $&gain"

alter vgain2 dc = $&vdd_level
alter vgain1 dc = $&vdd_level
alter vgain0 dc = $&vdd_level
op
foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
  let voltage = v($net)
  if voltage < -guard_margin or voltage > vdd_level + guard_margin
    echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V at the operating point with ENCLK high, code 111"
    quit 1
  end
end
ac lin 1 315meg 315meg
let gain = db((v(outp) - v(outn))/0.5)
echo "gain_ac_111_db = $&gain"
echo "mismatch_sample = $&mismatch_sample"
.endc

.end
