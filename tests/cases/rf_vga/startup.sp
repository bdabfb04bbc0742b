rf_vga start-up: operating points with no nodeset, ENCLK low and high, code 111
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
venclk enclk 0 0
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}
vsource source 0 dc 0
rsource source rfin 50

xdut rfin outp outn out1p out1n out2p out2n out3p out3n out4p out4n enclk gain2 gain1 gain0 ibias vdd 0 rf_vga
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
let vb1_low_v = v(xdut.vb1)
let ibias_low_v = v(ibias)
let outputs_low_max_v = vecmax(v(out1p))
foreach net out1n out2p out2n out3p out3n out4p out4n outp outn
  let level = v($net)
  if level > outputs_low_max_v
    let outputs_low_max_v = level
  end
end
let idd_low_ua = -1e6*i(vsupply)
echo "vb1_low_v = $&vb1_low_v"
echo "ibias_low_v = $&ibias_low_v"
echo "outputs_low_max_v = $&outputs_low_max_v"
echo "idd_low_ua = $&idd_low_ua"

alter venclk dc = $&vdd_level
op
let vb1_high_v = v(xdut.vb1)
let outputs_high_max_v = vecmax(v(out1p))
foreach net out1n out2p out2n out3p out3n out4p out4n outp outn
  let level = v($net)
  if level > outputs_high_max_v
    let outputs_high_max_v = level
  end
end
let idd_high_ua = -1e6*i(vsupply)
echo "vb1_high_v = $&vb1_high_v"
echo "outputs_high_max_v = $&outputs_high_max_v"
echo "idd_high_ua = $&idd_high_ua"
.endc

.end
