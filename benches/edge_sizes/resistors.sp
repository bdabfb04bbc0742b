* segmented resistor array matching testbench, edge sizes
* mismatch_pct is |R_A / R_B - 1| in percent, mismatch_signed_pct the same with its sign, where R_A
* (half_a_ohm) is the resistance from A1 to A2 and R_B (half_b_ohm) from B1 to B2, each half driven by
* its own source of the same voltage and its current read by a 0 V source in series with port 1
* each cell is biased as the primitive of its type and join:
* load (res_xhigh_po in series, as resistors_s): port 1 at vdd, port 2 a load drop of 0.25 V below it
* shunt (res_high_po in parallel, as resistors_l): port 1 at 10 mV, port 2 at VSS
* every port 2 has its own source, so the halves share no wire outside the cell

.param drop=0.25 drop_shunt=10m

vsupply vdd 0 {vdd}
vshunt shunt 0 {drop_shunt}

xresistors_xhigh_0p69_l1p23_series a1_resistors_xhigh_0p69_l1p23_series a2_resistors_xhigh_0p69_l1p23_series b1_resistors_xhigh_0p69_l1p23_series b2_resistors_xhigh_0p69_l1p23_series 0 resistors_xhigh_0p69_l1p23_series
va_resistors_xhigh_0p69_l1p23_series vdd a1_resistors_xhigh_0p69_l1p23_series 0
vb_resistors_xhigh_0p69_l1p23_series vdd b1_resistors_xhigh_0p69_l1p23_series 0
va2_resistors_xhigh_0p69_l1p23_series a2_resistors_xhigh_0p69_l1p23_series 0 {vdd-drop}
vb2_resistors_xhigh_0p69_l1p23_series b2_resistors_xhigh_0p69_l1p23_series 0 {vdd-drop}

xresistors_high_1p41_l2p07_parallel a1_resistors_high_1p41_l2p07_parallel a2_resistors_high_1p41_l2p07_parallel b1_resistors_high_1p41_l2p07_parallel b2_resistors_high_1p41_l2p07_parallel 0 resistors_high_1p41_l2p07_parallel
va_resistors_high_1p41_l2p07_parallel shunt a1_resistors_high_1p41_l2p07_parallel 0
vb_resistors_high_1p41_l2p07_parallel shunt b1_resistors_high_1p41_l2p07_parallel 0
va2_resistors_high_1p41_l2p07_parallel a2_resistors_high_1p41_l2p07_parallel 0 0
vb2_resistors_high_1p41_l2p07_parallel b2_resistors_high_1p41_l2p07_parallel 0 0

.control
op

* an open half reads only the solver's leakage, so a current under 1 nA stops the run
foreach cell resistors_xhigh_0p69_l1p23_series resistors_high_1p41_l2p07_parallel
  let ia = i(va_$cell)
  let ib = i(vb_$cell)
  if ia < 1n
    echo "Error: $cell half A carries no current"
    quit 1
  end
  if ib < 1n
    echo "Error: $cell half B carries no current"
    quit 1
  end
end

* equal voltage on both halves, so R_A / R_B = I_B / I_A
foreach cell resistors_xhigh_0p69_l1p23_series resistors_high_1p41_l2p07_parallel
  let mismatch_signed_pct = 100*(i(vb_$cell)/i(va_$cell) - 1)
  let mismatch_pct = abs(mismatch_signed_pct)
  let half_a_ohm = (v(a1_$cell) - v(a2_$cell))/i(va_$cell)
  let half_b_ohm = (v(b1_$cell) - v(b2_$cell))/i(vb_$cell)
  echo "figures of $cell"
  print mismatch_pct mismatch_signed_pct half_a_ohm half_b_ohm
end
.endc

.end
