* current mirror ratio testbench, edge sizes
* ratio_error_pct is the largest magnitude over a cell's outputs of Iout / (ratio * Iin) - 1, in percent,
* and ratio_error_signed_pct the signed error of OUT1
* Iin is fed from vdd into IN and sets each diode near the gate voltage of the primitives' mirrors at
* 10 uA (0.56 to 0.76 V at tt): 50 uA for the short lvt cell, 20 uA for the short nfet_01v8 cells;
* the long-channel cells take the current a square of the primitives' mirrors of their device
* (0.63 uA for nfet_01v8_lvt, 1.25 uA for nfet_01v8), 2 uA and 6 uA
* each output is held at V(IN) by a VCVS and read by a 0 V source
* mirror_w1p97_l0p16_switch has the replica switch (3 fingers of 2.32 um / 0.43 um), so each of its
* outputs reaches the held node through a bench switch of the same device, ratio times the replica's
* width, gate at vdd
* the cells with an nfet_01v8 replica switch take the amplifier's 1.667 uA a diode unit (IBIAS over
* its six diodes), and their bench switches are nfet_01v8

.param iin_lvt=50u iin=20u iin_long_lvt=2u iin_long=6u iin_unit=1.667u

vsupply vdd 0 {vdd}

* mirror_w5p94_l0p16_lvt: outputs of ratio 1 and 0.5
iin_mirror_w5p94_l0p16_lvt vdd feed_mirror_w5p94_l0p16_lvt {iin_lvt}
vin_mirror_w5p94_l0p16_lvt feed_mirror_w5p94_l0p16_lvt in_mirror_w5p94_l0p16_lvt 0
xmirror_w5p94_l0p16_lvt in_mirror_w5p94_l0p16_lvt out1_mirror_w5p94_l0p16_lvt out2_mirror_w5p94_l0p16_lvt 0 mirror_w5p94_l0p16_lvt
ehold_mirror_w5p94_l0p16_lvt hold_mirror_w5p94_l0p16_lvt 0 in_mirror_w5p94_l0p16_lvt 0 1
vout1_mirror_w5p94_l0p16_lvt hold_mirror_w5p94_l0p16_lvt out1_mirror_w5p94_l0p16_lvt 0
vout2_mirror_w5p94_l0p16_lvt hold_mirror_w5p94_l0p16_lvt out2_mirror_w5p94_l0p16_lvt 0

* mirror_w1p97_l0p16_switch: outputs of ratio 1.25 and 0.5
* the bench switches keep the replica's finger and take m = 3 x ratio (3.75 and 1.5), a fractional
* multiplier, so each is an exact scaled copy of the replica with no narrow-width effect of its own
iin_mirror_w1p97_l0p16_switch vdd feed_mirror_w1p97_l0p16_switch {iin}
vin_mirror_w1p97_l0p16_switch feed_mirror_w1p97_l0p16_switch in_mirror_w1p97_l0p16_switch 0
xmirror_w1p97_l0p16_switch in_mirror_w1p97_l0p16_switch out1_mirror_w1p97_l0p16_switch out2_mirror_w1p97_l0p16_switch vdd 0 mirror_w1p97_l0p16_switch
ehold_mirror_w1p97_l0p16_switch hold_mirror_w1p97_l0p16_switch 0 in_mirror_w1p97_l0p16_switch 0 1
vout1_mirror_w1p97_l0p16_switch hold_mirror_w1p97_l0p16_switch switch1_mirror_w1p97_l0p16_switch 0
xswitch1_mirror_w1p97_l0p16_switch switch1_mirror_w1p97_l0p16_switch vdd out1_mirror_w1p97_l0p16_switch 0 sky130_fd_pr__nfet_01v8_lvt L=0.43 W=2.32 nf=1 m=3.75
vout2_mirror_w1p97_l0p16_switch hold_mirror_w1p97_l0p16_switch switch2_mirror_w1p97_l0p16_switch 0
xswitch2_mirror_w1p97_l0p16_switch switch2_mirror_w1p97_l0p16_switch vdd out2_mirror_w1p97_l0p16_switch 0 sky130_fd_pr__nfet_01v8_lvt L=0.43 W=2.32 nf=1 m=1.5

* mirror_w2p03_l0p57_single: one output of ratio 4
iin_mirror_w2p03_l0p57_single vdd feed_mirror_w2p03_l0p57_single {iin}
vin_mirror_w2p03_l0p57_single feed_mirror_w2p03_l0p57_single in_mirror_w2p03_l0p57_single 0
xmirror_w2p03_l0p57_single in_mirror_w2p03_l0p57_single out1_mirror_w2p03_l0p57_single 0 mirror_w2p03_l0p57_single
ehold_mirror_w2p03_l0p57_single hold_mirror_w2p03_l0p57_single 0 in_mirror_w2p03_l0p57_single 0 1
vout1_mirror_w2p03_l0p57_single hold_mirror_w2p03_l0p57_single out1_mirror_w2p03_l0p57_single 0

* mirror_w2_l2p86_lvt: two outputs of ratio 1, dummy plates over 3 um wide
iin_mirror_w2_l2p86_lvt vdd feed_mirror_w2_l2p86_lvt {iin_long_lvt}
vin_mirror_w2_l2p86_lvt feed_mirror_w2_l2p86_lvt in_mirror_w2_l2p86_lvt 0
xmirror_w2_l2p86_lvt in_mirror_w2_l2p86_lvt out1_mirror_w2_l2p86_lvt out2_mirror_w2_l2p86_lvt 0 mirror_w2_l2p86_lvt
ehold_mirror_w2_l2p86_lvt hold_mirror_w2_l2p86_lvt 0 in_mirror_w2_l2p86_lvt 0 1
vout1_mirror_w2_l2p86_lvt hold_mirror_w2_l2p86_lvt out1_mirror_w2_l2p86_lvt 0
vout2_mirror_w2_l2p86_lvt hold_mirror_w2_l2p86_lvt out2_mirror_w2_l2p86_lvt 0

* mirror_w1p96_l3p39_switch: outputs of ratio 0.25 and 0.5, replica switch of 4 fingers of
* 2.44 um / 5.08 um, so the bench switches take m = 1 and 2
iin_mirror_w1p96_l3p39_switch vdd feed_mirror_w1p96_l3p39_switch {iin_long}
vin_mirror_w1p96_l3p39_switch feed_mirror_w1p96_l3p39_switch in_mirror_w1p96_l3p39_switch 0
xmirror_w1p96_l3p39_switch in_mirror_w1p96_l3p39_switch out1_mirror_w1p96_l3p39_switch out2_mirror_w1p96_l3p39_switch vdd 0 mirror_w1p96_l3p39_switch
ehold_mirror_w1p96_l3p39_switch hold_mirror_w1p96_l3p39_switch 0 in_mirror_w1p96_l3p39_switch 0 1
vout1_mirror_w1p96_l3p39_switch hold_mirror_w1p96_l3p39_switch switch1_mirror_w1p96_l3p39_switch 0
xswitch1_mirror_w1p96_l3p39_switch switch1_mirror_w1p96_l3p39_switch vdd out1_mirror_w1p96_l3p39_switch 0 sky130_fd_pr__nfet_01v8_lvt L=5.08 W=2.44 nf=1 m=1
vout2_mirror_w1p96_l3p39_switch hold_mirror_w1p96_l3p39_switch switch2_mirror_w1p96_l3p39_switch 0
xswitch2_mirror_w1p96_l3p39_switch switch2_mirror_w1p96_l3p39_switch vdd out2_mirror_w1p96_l3p39_switch 0 sky130_fd_pr__nfet_01v8_lvt L=5.08 W=2.44 nf=1 m=2

* mirror_w1p98_l0p15_switch_w0p99: two outputs of ratio 1, replica switch of 2 fingers of
* 0.99 um / 0.15 um, so the bench switches take m = 2
iin_mirror_w1p98_l0p15_switch_w0p99 vdd feed_mirror_w1p98_l0p15_switch_w0p99 {iin}
vin_mirror_w1p98_l0p15_switch_w0p99 feed_mirror_w1p98_l0p15_switch_w0p99 in_mirror_w1p98_l0p15_switch_w0p99 0
xmirror_w1p98_l0p15_switch_w0p99 in_mirror_w1p98_l0p15_switch_w0p99 out1_mirror_w1p98_l0p15_switch_w0p99 out2_mirror_w1p98_l0p15_switch_w0p99 vdd 0 mirror_w1p98_l0p15_switch_w0p99
ehold_mirror_w1p98_l0p15_switch_w0p99 hold_mirror_w1p98_l0p15_switch_w0p99 0 in_mirror_w1p98_l0p15_switch_w0p99 0 1
vout1_mirror_w1p98_l0p15_switch_w0p99 hold_mirror_w1p98_l0p15_switch_w0p99 switch1_mirror_w1p98_l0p15_switch_w0p99 0
xswitch1_mirror_w1p98_l0p15_switch_w0p99 switch1_mirror_w1p98_l0p15_switch_w0p99 vdd out1_mirror_w1p98_l0p15_switch_w0p99 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.99 nf=1 m=2
vout2_mirror_w1p98_l0p15_switch_w0p99 hold_mirror_w1p98_l0p15_switch_w0p99 switch2_mirror_w1p98_l0p15_switch_w0p99 0
xswitch2_mirror_w1p98_l0p15_switch_w0p99 switch2_mirror_w1p98_l0p15_switch_w0p99 vdd out2_mirror_w1p98_l0p15_switch_w0p99 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.99 nf=1 m=2

* mirror_w2_l0p5_replica_single: one output of ratio 4, replica switch of 1 finger of 1 um / 8 um,
* so the bench switch takes m = 4
iin_mirror_w2_l0p5_replica_single vdd feed_mirror_w2_l0p5_replica_single {iin_unit}
vin_mirror_w2_l0p5_replica_single feed_mirror_w2_l0p5_replica_single in_mirror_w2_l0p5_replica_single 0
xmirror_w2_l0p5_replica_single in_mirror_w2_l0p5_replica_single out1_mirror_w2_l0p5_replica_single vdd 0 mirror_w2_l0p5_replica_single
ehold_mirror_w2_l0p5_replica_single hold_mirror_w2_l0p5_replica_single 0 in_mirror_w2_l0p5_replica_single 0 1
vout1_mirror_w2_l0p5_replica_single hold_mirror_w2_l0p5_replica_single switch1_mirror_w2_l0p5_replica_single 0
xswitch1_mirror_w2_l0p5_replica_single switch1_mirror_w2_l0p5_replica_single vdd out1_mirror_w2_l0p5_replica_single 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 m=4

* mirror_w2_l0p5_replica_u1_32: two outputs of ratio 32, replica switch of 1 finger of 1 um / 8 um,
* so the bench switches take m = 32
iin_mirror_w2_l0p5_replica_u1_32 vdd feed_mirror_w2_l0p5_replica_u1_32 {iin_unit}
vin_mirror_w2_l0p5_replica_u1_32 feed_mirror_w2_l0p5_replica_u1_32 in_mirror_w2_l0p5_replica_u1_32 0
xmirror_w2_l0p5_replica_u1_32 in_mirror_w2_l0p5_replica_u1_32 out1_mirror_w2_l0p5_replica_u1_32 out2_mirror_w2_l0p5_replica_u1_32 vdd 0 mirror_w2_l0p5_replica_u1_32
ehold_mirror_w2_l0p5_replica_u1_32 hold_mirror_w2_l0p5_replica_u1_32 0 in_mirror_w2_l0p5_replica_u1_32 0 1
vout1_mirror_w2_l0p5_replica_u1_32 hold_mirror_w2_l0p5_replica_u1_32 switch1_mirror_w2_l0p5_replica_u1_32 0
xswitch1_mirror_w2_l0p5_replica_u1_32 switch1_mirror_w2_l0p5_replica_u1_32 vdd out1_mirror_w2_l0p5_replica_u1_32 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 m=32
vout2_mirror_w2_l0p5_replica_u1_32 hold_mirror_w2_l0p5_replica_u1_32 switch2_mirror_w2_l0p5_replica_u1_32 0
xswitch2_mirror_w2_l0p5_replica_u1_32 switch2_mirror_w2_l0p5_replica_u1_32 vdd out2_mirror_w2_l0p5_replica_u1_32 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 m=32

* mirror_w2p03_l0p57_replica: outputs of ratio 1 and 0.5 on two diode units, replica switch of
* 2 fingers of 0.98 um / 7.99 um, so the bench switches take m = 2 and 1
iin_mirror_w2p03_l0p57_replica vdd feed_mirror_w2p03_l0p57_replica {2*iin_unit}
vin_mirror_w2p03_l0p57_replica feed_mirror_w2p03_l0p57_replica in_mirror_w2p03_l0p57_replica 0
xmirror_w2p03_l0p57_replica in_mirror_w2p03_l0p57_replica out1_mirror_w2p03_l0p57_replica out2_mirror_w2p03_l0p57_replica vdd 0 mirror_w2p03_l0p57_replica
ehold_mirror_w2p03_l0p57_replica hold_mirror_w2p03_l0p57_replica 0 in_mirror_w2p03_l0p57_replica 0 1
vout1_mirror_w2p03_l0p57_replica hold_mirror_w2p03_l0p57_replica switch1_mirror_w2p03_l0p57_replica 0
xswitch1_mirror_w2p03_l0p57_replica switch1_mirror_w2p03_l0p57_replica vdd out1_mirror_w2p03_l0p57_replica 0 sky130_fd_pr__nfet_01v8 L=7.99 W=0.98 nf=1 m=2
vout2_mirror_w2p03_l0p57_replica hold_mirror_w2p03_l0p57_replica switch2_mirror_w2p03_l0p57_replica 0
xswitch2_mirror_w2p03_l0p57_replica switch2_mirror_w2p03_l0p57_replica vdd out2_mirror_w2p03_l0p57_replica 0 sky130_fd_pr__nfet_01v8 L=7.99 W=0.98 nf=1 m=1

.control
op

* a failed operating point leaves no node voltages, so the first value stays
let supply = 0
let supply = v(vdd)
if supply < 0.5
  echo "Error: no operating point"
  quit 1
end

let ratio1_mirror_w5p94_l0p16_lvt = 1
let ratio2_mirror_w5p94_l0p16_lvt = 0.5
let ratio1_mirror_w1p97_l0p16_switch = 1.25
let ratio2_mirror_w1p97_l0p16_switch = 0.5
let ratio1_mirror_w2p03_l0p57_single = 4
let outputs_mirror_w5p94_l0p16_lvt = 2
let outputs_mirror_w1p97_l0p16_switch = 2
let outputs_mirror_w2p03_l0p57_single = 1
let ratio1_mirror_w2_l2p86_lvt = 1
let ratio2_mirror_w2_l2p86_lvt = 1
let ratio1_mirror_w1p96_l3p39_switch = 0.25
let ratio2_mirror_w1p96_l3p39_switch = 0.5
let ratio1_mirror_w1p98_l0p15_switch_w0p99 = 1
let ratio2_mirror_w1p98_l0p15_switch_w0p99 = 1
let outputs_mirror_w2_l2p86_lvt = 2
let outputs_mirror_w1p96_l3p39_switch = 2
let outputs_mirror_w1p98_l0p15_switch_w0p99 = 2
let ratio1_mirror_w2_l0p5_replica_single = 4
let ratio1_mirror_w2_l0p5_replica_u1_32 = 32
let ratio2_mirror_w2_l0p5_replica_u1_32 = 32
let ratio1_mirror_w2p03_l0p57_replica = 1
let ratio2_mirror_w2p03_l0p57_replica = 0.5
let outputs_mirror_w2_l0p5_replica_single = 1
let outputs_mirror_w2_l0p5_replica_u1_32 = 2
let outputs_mirror_w2p03_l0p57_replica = 2

foreach cell mirror_w5p94_l0p16_lvt mirror_w1p97_l0p16_switch mirror_w2p03_l0p57_single mirror_w2_l2p86_lvt mirror_w1p96_l3p39_switch mirror_w1p98_l0p15_switch_w0p99 mirror_w2_l0p5_replica_single mirror_w2_l0p5_replica_u1_32 mirror_w2p03_l0p57_replica
  let input = i(vin_{$cell})
  let gate = v(in_{$cell})
  if gate <= 0 | gate >= supply
    echo "Error: IN of $cell sits at $&gate V, outside the supply"
    quit 1
  end
  let count = outputs_{$cell}
  let measured = 0
  let worst = 0
  let first = 0
  foreach k 1 2
    if $k <= count
      let ratio = ratio{$k}_{$cell}
      let output = i(vout{$k}_{$cell})
      * an open output reads gmin's current, which is no measurement
      if output < 0.01*ratio*input
        echo "Error: OUT$k of $cell carries no current"
        quit 1
      end
      let deviation = output/(ratio*input) - 1
      if $k = 1
        let first = deviation
      end
      if abs(deviation) > worst
        let worst = abs(deviation)
      end
      let measured = measured + 1
    end
  end
  if measured <> count | count < 1
    echo "Error: $&measured of the outputs of $cell were measured"
    quit 1
  end
  let ratio_error_pct = 100*worst
  let ratio_error_signed_pct = 100*first
  echo "figures of $cell"
  print ratio_error_pct ratio_error_signed_pct
end
.endc

.end
