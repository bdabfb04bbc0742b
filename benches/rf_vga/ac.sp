rf_vga ac: gain at 315 MHz for the codes 000, 001, 011 and 111
.csparam vdd_level={vdd}
* the guard lets a net stand 1 uV (vntol) beyond the supply, because a stage output with ENCLK low sits at
* VDD and can read a rounding error above it
.csparam guard_margin=1u

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
venclk enclk 0 {vdd}
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source rfin 50

xdut rfin outp outn out1p out1n out2p out2n out3p out3n out4p out4n enclk gain2 gain1 gain0 ibias vdd 0 rf_vga
cloadp outp 0 50f
cloadn outn 0 50f

* the res_xhigh_po body's voltage terms give the operating point spurious roots with VB1 or a stage
* output far above VDD, so these nodes start near their level and every operating point is checked
.nodeset v(xdut.vb1)=1 v(xdut.gate)=1
+ v(out1p)=1 v(out1n)=1 v(out2p)=1 v(out2n)=1 v(out3p)=1 v(out3n)=1 v(out4p)=1 v(out4n)=1 v(outp)=1 v(outn)=1

.control
set num_threads=1

* codes 000, 001, 011, 111 as GAIN2, GAIN1, GAIN0
compose bit2 values 0 0 0 1
compose bit1 values 0 0 1 1
compose bit0 values 0 1 1 1

foreach code 0 1 2 3
  let level = bit2[$code]*vdd_level
  alter vgain2 dc = $&level
  let level = bit1[$code]*vdd_level
  alter vgain1 dc = $&level
  let level = bit0[$code]*vdd_level
  alter vgain0 dc = $&level

  * ac repeats this operating point, so a run on the wrong root stops here
  op
  foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
    let voltage = v($net)
    if voltage < -guard_margin or voltage > vdd_level + guard_margin
      echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V at code index $code"
      quit 1
    end
  end

  * the available source voltage is half the EMF of 1 V
  ac lin 1 315meg 315meg
  let gain = db(v(outp, outn)/0.5)
  echo "gain_g{$code}_db = $&gain"
end
.endc

.end
