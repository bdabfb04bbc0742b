rf_vga noise: noise figure at 315 MHz, code 111, from .noise, and with the loads' thermal noise added
.csparam vdd_level={vdd}
* the guard lets a net stand 1 uV (vntol) beyond the supply, because a stage output with ENCLK low sits at
* VDD and can read a rounding error above it
.csparam guard_margin=1u
.include $ROOT/xschem/rf_vga/sizes.spice

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
venclk enclk 0 {vdd}
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}
vsource source 0 dc 0 ac 1
* the source resistor is noiseless, so the figure is the amplifier's own
rsource source rfin 50 noisy=0

xdut rfin outp outn out1p out1n out2p out2n out3p out3n out4p out4n enclk gain2 gain1 gain0 ibias vdd 0 rf_vga
cloadp outp 0 50f
cloadn outn 0 50f

* the res_xhigh_po body's voltage terms give the operating point spurious roots with VB1 or a stage
* output far above VDD, so these nodes start near their level and every operating point is checked
.nodeset v(xdut.vb1)=1 v(xdut.gate)=1
+ v(out1p)=1 v(out1n)=1 v(out2p)=1 v(out2n)=1 v(out3p)=1 v(out3n)=1 v(out4p)=1 v(out4n)=1 v(outp)=1 v(outn)=1

* The kit's res_xhigh_po body is noiseless in ngspice, so each load's body noise is put back by an
* ideal resistor held at 0 V whose noise current a CCCS copies from VDD into the stage output.
* That resistor is set to R^2/Rbody, where R and Rbody (between the model's nodes t1 and t2) are read
* on a kit resistor of the load's geometry from the sizes file, held by a VCVS at the output's level.
.subckt loadnoise vdd out length=1 segments=1
ecopy copy 0 out 0 1
xcopy vdd copy 0 sky130_fd_pr__res_xhigh_po w={load_width} l={length} mult={segments} m={segments}
rnoise noise 0 1
vnoise noise 0 0
fnoise vdd out vnoise 0
.ends

* RB and the VB1 replica are left out, since the matched input and the VB1 decoupling shunt their noise
xnoise1p vdd out1p loadnoise length={stage1_load_length} segments={stage1_load_segments}
xnoise1n vdd out1n loadnoise length={stage1_load_length} segments={stage1_load_segments}
xnoise2p vdd out2p loadnoise length={stage2_load_length} segments={stage2_load_segments}
xnoise2n vdd out2n loadnoise length={stage2_load_length} segments={stage2_load_segments}
xnoise3p vdd out3p loadnoise length={stage3_load_length} segments={stage3_load_segments}
xnoise3n vdd out3n loadnoise length={stage3_load_length} segments={stage3_load_segments}
xnoise4p vdd out4p loadnoise length={stage4_load_length} segments={stage4_load_segments}
xnoise4n vdd out4n loadnoise length={stage4_load_length} segments={stage4_load_segments}
xnoise5p vdd outp loadnoise length={stage5_load_length} segments={stage5_load_segments}
xnoise5n vdd outn loadnoise length={stage5_load_length} segments={stage5_load_segments}

.control
set num_threads=1

op
foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
  let voltage = v($net)
  if voltage < -guard_margin or voltage > vdd_level + guard_margin
    echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V before the noise run without the loads' body noise"
    quit 1
  end
end

* loads at this operating point, the body alone because .noise counts the heads
foreach side 1p 1n 2p 2n 3p 3n 4p 4n 5p 5n
  let current = i(e.xnoise{$side}.ecopy)
  if current <= 0
    echo "load check: the copy of the load at stage output $side carries no current from VDD"
    quit 1
  end
  let whole = (v(vdd) - v(xnoise{$side}.copy))/current
  let body = (v(xnoise{$side}.xcopy.t1) - v(xnoise{$side}.xcopy.t2))/current
  echo "rload_{$side}_ohm = $&whole"
  let equivalent = whole^2/body
  alter @r.xnoise{$side}.rnoise[resistance] = $&equivalent
end

noise v(outp, outn) vsource lin 1 315meg 315meg
let inoise = inoise_spectrum
echo "inoise_v = $&inoise"

foreach side 1p 1n 2p 2n 3p 3n 4p 4n 5p 5n
  alter @f.xnoise{$side}.fnoise[gain] = 1
end
op
foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
  let voltage = v($net)
  if voltage < -guard_margin or voltage > vdd_level + guard_margin
    echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V before the noise run with the loads' body noise"
    quit 1
  end
end
noise v(outp, outn) vsource lin 1 315meg 315meg
let inoise = inoise_spectrum
echo "inoise_loads_v = $&inoise"
.endc

.end
