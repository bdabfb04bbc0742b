* switched-PMOS ladder testbench, edge sizes
* the cell is placed once for each code, A at cm + 5 mV and B at cm - 5 mV; a code's current is
* the mean of the current into A and the current out of B, so the n-well junctions' leakage, alike
* at both ends, cancels
* G1, G2 and G3 take GAIN[2], GAIN[1] and GAIN[0]; a segment is on with its gate at 0 V, off at vdd
* step_min_pct is the least of 100 (R_k - R_k+1) / R_k = 100 (1 - I_k / I_k+1) over the steps
* 111 to 011, 011 to 001 and 001 to 000

.param cm=0.9 half=5m

vsupply vdd 0 {vdd}
vhigh pa 0 {cm+half}
vlow pb 0 {cm-half}

x111_ladder_l0p37_w0p43_0p51_0p67 a111_ladder_l0p37_w0p43_0p51_0p67 b111_ladder_l0p37_w0p43_0p51_0p67 vdd vdd vdd vdd ladder_l0p37_w0p43_0p51_0p67
x011_ladder_l0p37_w0p43_0p51_0p67 a011_ladder_l0p37_w0p43_0p51_0p67 b011_ladder_l0p37_w0p43_0p51_0p67 0 vdd vdd vdd ladder_l0p37_w0p43_0p51_0p67
x001_ladder_l0p37_w0p43_0p51_0p67 a001_ladder_l0p37_w0p43_0p51_0p67 b001_ladder_l0p37_w0p43_0p51_0p67 0 0 vdd vdd ladder_l0p37_w0p43_0p51_0p67
x000_ladder_l0p37_w0p43_0p51_0p67 a000_ladder_l0p37_w0p43_0p51_0p67 b000_ladder_l0p37_w0p43_0p51_0p67 0 0 0 vdd ladder_l0p37_w0p43_0p51_0p67
va111_ladder_l0p37_w0p43_0p51_0p67 pa a111_ladder_l0p37_w0p43_0p51_0p67 0
vb111_ladder_l0p37_w0p43_0p51_0p67 b111_ladder_l0p37_w0p43_0p51_0p67 pb 0
va011_ladder_l0p37_w0p43_0p51_0p67 pa a011_ladder_l0p37_w0p43_0p51_0p67 0
vb011_ladder_l0p37_w0p43_0p51_0p67 b011_ladder_l0p37_w0p43_0p51_0p67 pb 0
va001_ladder_l0p37_w0p43_0p51_0p67 pa a001_ladder_l0p37_w0p43_0p51_0p67 0
vb001_ladder_l0p37_w0p43_0p51_0p67 b001_ladder_l0p37_w0p43_0p51_0p67 pb 0
va000_ladder_l0p37_w0p43_0p51_0p67 pa a000_ladder_l0p37_w0p43_0p51_0p67 0
vb000_ladder_l0p37_w0p43_0p51_0p67 b000_ladder_l0p37_w0p43_0p51_0p67 pb 0

.control
op

* an open segment leaves only leakage, so an on-current under 1 nA stops the run; the off setting
* reads leakage of either sign where the junctions at A and B differ, but never 1 nA from B to A
foreach cell ladder_l0p37_w0p43_0p51_0p67
  let i111 = (i(va111_$cell) + i(vb111_$cell))/2
  let i011 = (i(va011_$cell) + i(vb011_$cell))/2
  let i001 = (i(va001_$cell) + i(vb001_$cell))/2
  let i000 = (i(va000_$cell) + i(vb000_$cell))/2
  if i111 < -1n
    echo "Error: $cell code 111 reads a current from B to A"
    quit 1
  end
  if i011 < 1n
    echo "Error: $cell code 011 carries no on-current"
    quit 1
  end
  if i001 < 1n
    echo "Error: $cell code 001 carries no on-current"
    quit 1
  end
  if i000 < 1n
    echo "Error: $cell code 000 carries no on-current"
    quit 1
  end
end

foreach cell ladder_l0p37_w0p43_0p51_0p67
  let i111 = (i(va111_$cell) + i(vb111_$cell))/2
  let i011 = (i(va011_$cell) + i(vb011_$cell))/2
  let i001 = (i(va001_$cell) + i(vb001_$cell))/2
  let i000 = (i(va000_$cell) + i(vb000_$cell))/2
  let step_011_pct = 100*(1 - i111/i011)
  let step_001_pct = 100*(1 - i011/i001)
  let step_000_pct = 100*(1 - i001/i000)
  let step_min_pct = step_011_pct
  if step_001_pct < step_min_pct
    let step_min_pct = step_001_pct
  end
  if step_000_pct < step_min_pct
    let step_min_pct = step_000_pct
  end
  let r011_kohm = (v(pa) - v(pb))/i011/1k
  let r001_kohm = (v(pa) - v(pb))/i001/1k
  let r000_kohm = (v(pa) - v(pb))/i000/1k
  let off_pa = i111/1p
  echo "figures of $cell"
  print step_min_pct step_011_pct step_001_pct step_000_pct r011_kohm r001_kohm r000_kohm off_pa
end
.endc

.end
