rf_vga supply: supply current with ENCLK high and low, and the DC balance of every stage, at code 111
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
vsource source 0 dc 0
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

* enabled
op
foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
  let voltage = v($net)
  if voltage < -guard_margin or voltage > vdd_level + guard_margin
    echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V with ENCLK high"
    quit 1
  end
end
let idd_on = -1e6*i(vsupply)
echo "idd_on_ua = $&idd_on"

* each stage's P output less its N output, for supply.py
let diff = 1000*(v(out1p) - v(out1n))
echo "diff_out1_mv = $&diff"
let diff = 1000*(v(out2p) - v(out2n))
echo "diff_out2_mv = $&diff"
let diff = 1000*(v(out3p) - v(out3n))
echo "diff_out3_mv = $&diff"
let diff = 1000*(v(out4p) - v(out4n))
echo "diff_out4_mv = $&diff"
let diff = 1000*(v(outp) - v(outn))
echo "diff_out_mv = $&diff"

* disabled
alter venclk dc = 0
op
foreach net xdut.vb1 ibias out1p out1n out2p out2n out3p out3n out4p out4n outp outn
  let voltage = v($net)
  if voltage < -guard_margin or voltage > vdd_level + guard_margin
    echo "bias guard: $net at $&voltage V, outside 0 to $&vdd_level V with ENCLK low"
    quit 1
  end
end
let idd_off = -1e6*i(vsupply)
echo "idd_off_ua = $&idd_off"
.endc

.end
