stages: gain of each stage of rf_vga at 315 MHz for the codes 000, 001, 011 and 111, loaded by the next stage
.csparam vdd_level={vdd}
* every stage output must sit between these levels at each operating point
.csparam floor_level=0.6
.csparam guard_margin=1u
* stage 1's input common mode must end within this of its output common mode
.csparam level_tolerance=1m

* KLU took 44 s in one run at tt on the reduced rc-extracted cells, where ngspice's default Sparse 1.3 took
* 73 s, and every figure agreed within 1e-7 dB
.option klu

* IBIAS of rf_vga (10 uA) over its six diode units, as unit_current of the sizes
.param unit_current={10u/6}
* nominal load drop, the first guess of stage 1's output level
.param drop=0.23

vsupply vdd 0 {vdd}
venclk enclk 0 {vdd}
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}

* each stage's diode unit has a VBN net of its own, fed its share of IBIAS, so that a stage's tail
* current follows its own mirror only and a fault in one cell does not move the others' figures
ibias1 vdd vbn1 {unit_current}
ibias2 vdd vbn2 {unit_current}
ibias3 vdd vbn3 {unit_current}
ibias4 vdd vbn4 {unit_current}
ibias5 vdd vbn5 {unit_current}

* stage 1's gates: a common mode, set below to its own output level, and 1 V of differential signal
vcommon common 0 {vdd-drop}
vinp in1p common dc 0 ac 0.5
vinn common in1n dc 0 ac 0.5

x1 in1p in1n out1p out1n enclk gain2 gain1 gain0 vbn1 vdd 0 stage1
x2 out1p out1n out2p out2n enclk gain2 gain1 gain0 vbn2 vdd 0 stage2
x3 out2p out2n out3p out3n enclk gain2 gain1 gain0 vbn3 vdd 0 stage3
x4 out3p out3n out4p out4n enclk gain2 gain1 gain0 vbn4 vdd 0 stage4
x5 out4p out4n out5p out5n enclk gain2 gain1 gain0 vbn5 vdd 0 stage5
cloadp out5p 0 50f
cloadn out5n 0 50f

* the DC-coupled chain has spurious roots with an output far above VDD, so the outputs start near
* their level and every operating point is checked
.nodeset v(out1p)=1 v(out1n)=1 v(out2p)=1 v(out2n)=1 v(out3p)=1 v(out3n)=1 v(out4p)=1 v(out4n)=1
+ v(out5p)=1 v(out5n)=1

.control
set num_threads=1

* codes 000, 001, 011, 111 as GAIN2, GAIN1, GAIN0
compose bit2 values 0 0 0 1
compose bit1 values 0 0 1 1
compose bit0 values 0 1 1 1
let gain1 = vector(4)
let gain2 = vector(4)
let gain3 = vector(4)
let gain4 = vector(4)
let gain5 = vector(4)

* stage 1's input common mode, in three operating points at code 000
alter vgain2 dc = 0
alter vgain1 dc = 0
alter vgain0 dc = 0
foreach pass 1 2 3
  destroy all
  op
  foreach net out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n
    let voltage = 0
    let voltage = v($net)
    if voltage < floor_level or voltage > vdd_level + guard_margin
      echo "bias guard: $net at $&voltage V, outside $&floor_level to $&vdd_level V in pass $pass"
      quit 1
    end
  end
  let level = (v(out1p) + v(out1n))/2
  alter vcommon dc = $&level
end
echo "stage 1's input common mode: $&level V"

foreach code 0 1 2 3
  let level = const.bit2[$code]*vdd_level
  alter vgain2 dc = $&level
  let level = const.bit1[$code]*vdd_level
  alter vgain1 dc = $&level
  let level = const.bit0[$code]*vdd_level
  alter vgain0 dc = $&level

  * ac repeats this operating point, so a run on the wrong root stops here
  destroy all
  op
  foreach net out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n
    let voltage = 0
    let voltage = v($net)
    if voltage < floor_level or voltage > vdd_level + guard_margin
      echo "bias guard: $net at $&voltage V, outside $&floor_level to $&vdd_level V at code index $code"
      quit 1
    end
  end
  let offset = (v(in1p) + v(in1n))/2 - (v(out1p) + v(out1n))/2
  if abs(offset) > level_tolerance
    echo "level check: stage 1's input common mode lies $&offset V from its output's at code index $code"
    quit 1
  end

  ac lin 1 315meg 315meg
  * a failed ac leaves the operating point's plot, which has no frequency
  let hertz = 0
  let hertz = real(frequency)
  if hertz <> 315e6
    echo "Error: no ac result at code index $code"
    quit 1
  end
  let const.gain1[$code] = db((v(out1p) - v(out1n))/(v(in1p) - v(in1n)))
  let const.gain2[$code] = db((v(out2p) - v(out2n))/(v(out1p) - v(out1n)))
  let const.gain3[$code] = db((v(out3p) - v(out3n))/(v(out2p) - v(out2n)))
  let const.gain4[$code] = db((v(out4p) - v(out4n))/(v(out3p) - v(out3n)))
  let const.gain5[$code] = db((v(out5p) - v(out5n))/(v(out4p) - v(out4n)))
end

setplot const
foreach k 1 2 3 4 5
  let gain_g0_db = gain{$k}[0]
  let gain_g1_db = gain{$k}[1]
  let gain_g2_db = gain{$k}[2]
  let gain_g3_db = gain{$k}[3]
  let gain_max_db = gain_g3_db
  let span_db = gain_g3_db - gain_g0_db
  let step_min_db = gain_g1_db - gain_g0_db
  if gain_g2_db - gain_g1_db < step_min_db
    let step_min_db = gain_g2_db - gain_g1_db
  end
  if gain_g3_db - gain_g2_db < step_min_db
    let step_min_db = gain_g3_db - gain_g2_db
  end
  echo "figures of stage$k"
  print gain_g0_db gain_g1_db gain_g2_db gain_g3_db gain_max_db span_db step_min_db
end
.endc

.end
