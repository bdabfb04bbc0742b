* MIM array ratio testbench
* ratio_error_pct (%) is the largest magnitude over capacitors k of (Ck/C1)/(nk/n1) - 1
* Ck is the current at 1 MHz into a 0 V source from bottom plate Bk, divided by 2 pi f,
* while top plate Tk is driven with 1 V ac and every other plate is at ac ground
* 1 MHz lies over three decades under the corner of the plates' wiring (under 10 ohm
* against at most 4.2 pF puts it above 3.8 GHz), so series resistance moves Ck by under 1e-7
* each array is instanced once a capacitor, and only that capacitor's top plate is driven
* top plates sit at vdd, bottom plates and VSS at 0 V

vsupply vdd 0 {vdd}

* mim_s
xmim_s_1 t1_mim_s_1 b1_mim_s_1 vdd 0 0 mim_s
vt1_mim_s_1 t1_mim_s_1 vdd dc 0 ac 1
vb1_mim_s_1 b1_mim_s_1 0 0
xmim_s_2 vdd 0 t2_mim_s_2 b2_mim_s_2 0 mim_s
vt2_mim_s_2 t2_mim_s_2 vdd dc 0 ac 1
vb2_mim_s_2 b2_mim_s_2 0 0

* mim_m
xmim_m_1 t1_mim_m_1 b1_mim_m_1 vdd 0 0 mim_m
vt1_mim_m_1 t1_mim_m_1 vdd dc 0 ac 1
vb1_mim_m_1 b1_mim_m_1 0 0
xmim_m_2 vdd 0 t2_mim_m_2 b2_mim_m_2 0 mim_m
vt2_mim_m_2 t2_mim_m_2 vdd dc 0 ac 1
vb2_mim_m_2 b2_mim_m_2 0 0

* mim_l
xmim_l_1 t1_mim_l_1 b1_mim_l_1 vdd 0 vdd 0 0 mim_l
vt1_mim_l_1 t1_mim_l_1 vdd dc 0 ac 1
vb1_mim_l_1 b1_mim_l_1 0 0
xmim_l_2 vdd 0 t2_mim_l_2 b2_mim_l_2 vdd 0 0 mim_l
vt2_mim_l_2 t2_mim_l_2 vdd dc 0 ac 1
vb2_mim_l_2 b2_mim_l_2 0 0
xmim_l_3 vdd 0 vdd 0 t3_mim_l_3 b3_mim_l_3 0 mim_l
vt3_mim_l_3 t3_mim_l_3 vdd dc 0 ac 1
vb3_mim_l_3 b3_mim_l_3 0 0

.control
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)

* unit area (um2) and units a capacitor as drawn; a missing third capacitor counts 0
let area_mim_s = 25
let area_mim_m = 100
let area_mim_l = 121
compose n_mim_s values 2 2 0
compose n_mim_m values 4 8 0
compose n_mim_l values 16 8 4

foreach cell mim_s mim_m mim_l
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
.endc

.end
