* MIM array ratio testbench, edge sizes
* ratio_error_pct (%) is the largest magnitude over capacitors k of (Ck/C1)/(nk/n1) - 1
* Ck is the current at 1 MHz into a 0 V source from bottom plate Bk, divided by 2 pi f,
* while top plate Tk is driven with 1 V ac and every other plate is at ac ground
* 1 MHz lies five decades under the corner of the plates' wiring (the extracted plates read
* at most 11 ohm in series with under 0.1 pF, so the corner is above 100 GHz), and series
* resistance moves Ck by under 1e-7
* each array is instanced once a capacitor, and only that capacitor's top plate is driven
* top plates sit at vdd, bottom plates and VSS at 0 V
* an array of one capacitor has no ratio, so it prints no figure; its capacitance is only held to
* the range that finds an open or shorted plate

vsupply vdd 0 {vdd}

* mim_w4p17_l2p01_n4_3_2
xmim_w4p17_l2p01_n4_3_2_1 t1_mim_w4p17_l2p01_n4_3_2_1 b1_mim_w4p17_l2p01_n4_3_2_1 vdd 0 vdd 0 0 mim_w4p17_l2p01_n4_3_2
vt1_mim_w4p17_l2p01_n4_3_2_1 t1_mim_w4p17_l2p01_n4_3_2_1 vdd dc 0 ac 1
vb1_mim_w4p17_l2p01_n4_3_2_1 b1_mim_w4p17_l2p01_n4_3_2_1 0 0
xmim_w4p17_l2p01_n4_3_2_2 vdd 0 t2_mim_w4p17_l2p01_n4_3_2_2 b2_mim_w4p17_l2p01_n4_3_2_2 vdd 0 0 mim_w4p17_l2p01_n4_3_2
vt2_mim_w4p17_l2p01_n4_3_2_2 t2_mim_w4p17_l2p01_n4_3_2_2 vdd dc 0 ac 1
vb2_mim_w4p17_l2p01_n4_3_2_2 b2_mim_w4p17_l2p01_n4_3_2_2 0 0
xmim_w4p17_l2p01_n4_3_2_3 vdd 0 vdd 0 t3_mim_w4p17_l2p01_n4_3_2_3 b3_mim_w4p17_l2p01_n4_3_2_3 0 mim_w4p17_l2p01_n4_3_2
vt3_mim_w4p17_l2p01_n4_3_2_3 t3_mim_w4p17_l2p01_n4_3_2_3 vdd dc 0 ac 1
vb3_mim_w4p17_l2p01_n4_3_2_3 b3_mim_w4p17_l2p01_n4_3_2_3 0 0

* mim_w3p01_l2p55_n3_5
xmim_w3p01_l2p55_n3_5_1 t1_mim_w3p01_l2p55_n3_5_1 b1_mim_w3p01_l2p55_n3_5_1 vdd 0 0 mim_w3p01_l2p55_n3_5
vt1_mim_w3p01_l2p55_n3_5_1 t1_mim_w3p01_l2p55_n3_5_1 vdd dc 0 ac 1
vb1_mim_w3p01_l2p55_n3_5_1 b1_mim_w3p01_l2p55_n3_5_1 0 0
xmim_w3p01_l2p55_n3_5_2 vdd 0 t2_mim_w3p01_l2p55_n3_5_2 b2_mim_w3p01_l2p55_n3_5_2 0 mim_w3p01_l2p55_n3_5
vt2_mim_w3p01_l2p55_n3_5_2 t2_mim_w3p01_l2p55_n3_5_2 vdd dc 0 ac 1
vb2_mim_w3p01_l2p55_n3_5_2 b2_mim_w3p01_l2p55_n3_5_2 0 0

* mim_w10_l10_n6
xmim_w10_l10_n6_1 t1_mim_w10_l10_n6_1 b1_mim_w10_l10_n6_1 0 mim_w10_l10_n6
vt1_mim_w10_l10_n6_1 t1_mim_w10_l10_n6_1 vdd dc 0 ac 1
vb1_mim_w10_l10_n6_1 b1_mim_w10_l10_n6_1 0 0

* mim_w10_l10_n24
xmim_w10_l10_n24_1 t1_mim_w10_l10_n24_1 b1_mim_w10_l10_n24_1 0 mim_w10_l10_n24
vt1_mim_w10_l10_n24_1 t1_mim_w10_l10_n24_1 vdd dc 0 ac 1
vb1_mim_w10_l10_n24_1 b1_mim_w10_l10_n24_1 0 0

* mim_w4p17_l2p01_n5
xmim_w4p17_l2p01_n5_1 t1_mim_w4p17_l2p01_n5_1 b1_mim_w4p17_l2p01_n5_1 0 mim_w4p17_l2p01_n5
vt1_mim_w4p17_l2p01_n5_1 t1_mim_w4p17_l2p01_n5_1 vdd dc 0 ac 1
vb1_mim_w4p17_l2p01_n5_1 b1_mim_w4p17_l2p01_n5_1 0 0

* mim_w2_l2_n1
xmim_w2_l2_n1_1 t1_mim_w2_l2_n1_1 b1_mim_w2_l2_n1_1 0 mim_w2_l2_n1
vt1_mim_w2_l2_n1_1 t1_mim_w2_l2_n1_1 vdd dc 0 ac 1
vb1_mim_w2_l2_n1_1 b1_mim_w2_l2_n1_1 0 0

.control
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)

* unit area (um2) and units a capacitor as drawn; a missing third capacitor counts 0
let area_mim_w4p17_l2p01_n4_3_2 = 4.17*2.01
let area_mim_w3p01_l2p55_n3_5 = 3.01*2.55
let area_mim_w10_l10_n6 = 10*10
let area_mim_w10_l10_n24 = 10*10
let area_mim_w4p17_l2p01_n5 = 4.17*2.01
let area_mim_w2_l2_n1 = 2*2
compose n_mim_w4p17_l2p01_n4_3_2 values 4 3 2
compose n_mim_w3p01_l2p55_n3_5 values 3 5 0
let n_mim_w10_l10_n6 = 6
let n_mim_w10_l10_n24 = 24
let n_mim_w4p17_l2p01_n5 = 5
let n_mim_w2_l2_n1 = 1

foreach cell mim_w4p17_l2p01_n4_3_2 mim_w3p01_l2p55_n3_5
  let n = n_{$cell}
  * kit's MIM density is 2 fF/um2, so a reading outside half to twice the drawn
  * capacitance means a plate was not reached
  let unit = 2e-15*area_{$cell}
  * a capacitor that was not measured stays at zero and fails the check below
  let c1 = 0
  let c2 = 0
  let c3 = 0
  let c1 = imag(i(vb1_{$cell}_1))/omega
  let c2 = imag(i(vb2_{$cell}_2))/omega
  if n[2] > 0
    let c3 = imag(i(vb3_{$cell}_3))/omega
  end
  let lowest = 0.5*unit
  let highest = 2*unit
  if (c1 < lowest*n[0]) | (c1 > highest*n[0]) | (c2 < lowest*n[1]) | (c2 > highest*n[1])
    echo "Error: $cell capacitance out of range, a plate is open or shorted"
    quit 1
  end
  if n[2] > 0
    if (c3 < lowest*n[2]) | (c3 > highest*n[2])
      echo "Error: $cell capacitance out of range, a plate is open or shorted"
      quit 1
    end
  end
  let e2 = 100*((c2/c1)/(n[1]/n[0]) - 1)
  let worst = e2
  if n[2] > 0
    let e3 = 100*((c3/c1)/(n[2]/n[0]) - 1)
    if abs(e3) > abs(worst)
      let worst = e3
    end
  end
  let c1_ff = 1e15*c1
  let c2_ff = 1e15*c2
  let c3_ff = 1e15*c3
  echo "$cell capacitances (fF): $&c1_ff $&c2_ff $&c3_ff, worst signed deviation (%) $&worst"
  let ratio_error_pct = abs(worst)
  echo "figures of $cell"
  print ratio_error_pct
end

foreach cell mim_w10_l10_n6 mim_w10_l10_n24 mim_w4p17_l2p01_n5 mim_w2_l2_n1
  let n = n_{$cell}
  let unit = 2e-15*area_{$cell}
  let c1 = 0
  let c1 = imag(i(vb1_{$cell}_1))/omega
  if (c1 < 0.5*unit*n) | (c1 > 2*unit*n)
    echo "Error: $cell capacitance out of range, a plate is open or shorted"
    quit 1
  end
  let c1_ff = 1e15*c1
  echo "$cell capacitance (fF): $&c1_ff"
end
.endc

.end
