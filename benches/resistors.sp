* segmented resistor array matching testbench
* mismatch_pct is |R_A / R_B - 1| in percent, mismatch_signed_pct the same with its sign, where R_A
* (half_a_ohm) is the resistance from A1 to A2 and R_B (half_b_ohm) from B1 to B2, each half driven by
* its own source of the same voltage and its current read by a 0 V source in series with port 1
* loads (s, m): port 1 at vdd, port 2 a load drop of 0.25 V below it
* shunt (l): port 1 at 10 mV, port 2 at VSS, as RSH sees it from RFIN
* every port 2 has its own source, so the halves share no wire outside the cell

.param drop=0.25 drop_l=10m

vsupply vdd 0 {vdd}
vshunt shunt 0 {drop_l}

xresistors_s a1_resistors_s a2_resistors_s b1_resistors_s b2_resistors_s 0 resistors_s
va_resistors_s vdd a1_resistors_s 0
vb_resistors_s vdd b1_resistors_s 0
va2_resistors_s a2_resistors_s 0 {vdd-drop}
vb2_resistors_s b2_resistors_s 0 {vdd-drop}

xresistors_m a1_resistors_m a2_resistors_m b1_resistors_m b2_resistors_m 0 resistors_m
va_resistors_m vdd a1_resistors_m 0
vb_resistors_m vdd b1_resistors_m 0
va2_resistors_m a2_resistors_m 0 {vdd-drop}
vb2_resistors_m b2_resistors_m 0 {vdd-drop}

xresistors_l a1_resistors_l a2_resistors_l b1_resistors_l b2_resistors_l 0 resistors_l
va_resistors_l shunt a1_resistors_l 0
vb_resistors_l shunt b1_resistors_l 0
va2_resistors_l a2_resistors_l 0 0
vb2_resistors_l b2_resistors_l 0 0

.control
op

* an open half reads only the solver's leakage, so a current under 1 nA stops the run
foreach cell resistors_s resistors_m resistors_l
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
foreach cell resistors_s resistors_m resistors_l
  let mismatch_signed_pct = 100*(i(vb_$cell)/i(va_$cell) - 1)
  let mismatch_pct = abs(mismatch_signed_pct)
  let half_a_ohm = (v(a1_$cell) - v(a2_$cell))/i(va_$cell)
  let half_b_ohm = (v(b1_$cell) - v(b2_$cell))/i(vb_$cell)
  echo "figures of $cell"
  print mismatch_pct mismatch_signed_pct half_a_ohm half_b_ohm
end
.endc

.end
