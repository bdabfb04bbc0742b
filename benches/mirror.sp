* current mirror ratio testbench
* ratio_error_pct is the largest magnitude over a cell's outputs of Iout / (ratio * Iin) - 1, in percent,
* and ratio_error_signed_pct_CELL the signed error of OUT1
* Iin is 10 uA from vdd into IN; each output is held at V(IN) by a VCVS and read by a 0 V source
* mirror_m has the replica switch, so each of its outputs reaches the held node through a bench switch
* of the same device, ratio times the replica's width, gate at vdd

.param iin=10u

vsupply vdd 0 {vdd}

* mirror_s: two outputs of ratio 1
iin_mirror_s vdd feed_mirror_s {iin}
vin_mirror_s feed_mirror_s in_mirror_s 0
xmirror_s in_mirror_s out1_mirror_s out2_mirror_s 0 mirror_s
ehold_mirror_s hold_mirror_s 0 in_mirror_s 0 1
vout1_mirror_s hold_mirror_s out1_mirror_s 0
vout2_mirror_s hold_mirror_s out2_mirror_s 0

* mirror_m: two outputs of ratio 2, replica switch w 2, nf 2
iin_mirror_m vdd feed_mirror_m {iin}
vin_mirror_m feed_mirror_m in_mirror_m 0
xmirror_m in_mirror_m out1_mirror_m out2_mirror_m vdd 0 mirror_m
ehold_mirror_m hold_mirror_m 0 in_mirror_m 0 1
vout1_mirror_m hold_mirror_m switch1_mirror_m 0
xswitch1_mirror_m switch1_mirror_m vdd out1_mirror_m 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=4
vout2_mirror_m hold_mirror_m switch2_mirror_m 0
xswitch2_mirror_m switch2_mirror_m vdd out2_mirror_m 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 m=4

* mirror_l: one output of ratio 8
iin_mirror_l vdd feed_mirror_l {iin}
vin_mirror_l feed_mirror_l in_mirror_l 0
xmirror_l in_mirror_l out1_mirror_l 0 mirror_l
ehold_mirror_l hold_mirror_l 0 in_mirror_l 0 1
vout1_mirror_l hold_mirror_l out1_mirror_l 0

.control
op

* a failed operating point leaves no node voltages, so the first value stays
let supply = 0
let supply = v(vdd)
if supply < 0.5
  echo "Error: no operating point"
  quit 1
end

let ratio_mirror_s = 1
let ratio_mirror_m = 2
let ratio_mirror_l = 8
let outputs_mirror_s = 2
let outputs_mirror_m = 2
let outputs_mirror_l = 1

foreach cell mirror_s mirror_m mirror_l
  let input = i(vin_{$cell})
  let gate = v(in_{$cell})
  if gate <= 0 | gate >= supply
    echo "Error: IN of $cell sits at $&gate V, outside the supply"
    quit 1
  end
  let ratio = ratio_{$cell}
  let count = outputs_{$cell}
  let measured = 0
  let worst = 0
  let first = 0
  foreach k 1 2
    if $k <= count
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
  * the sigma rows read one value a sample, so the signed figure carries the cell's name
  let ratio_error_pct = 100*worst
  let ratio_error_signed_pct_{$cell} = 100*first
  echo "figures of $cell"
  print ratio_error_pct ratio_error_signed_pct_{$cell}
end
.endc

.end
