* differential pair offset testbench
* offset_signed_uv_CELL (uV) is the source in series with G1, positive at the gate, that an
* ideal pair needs to give the measured outputs, that is -V(G1,G2) where V(D1) = V(D2), and
* offset_uv its magnitude
* bias: 8, 30 and 55 uA a device (s, m, l) from ideal sinks, loads dropping 0.25 V,
* gates at 0.75 V common mode

.param vcm=0.75 drop=0.25
.param idev_s=8u idev_m=30u idev_l=55u

vsupply vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff diff 0 0
eg1 g1 cm diff 0 0.5
eg2 g2 cm diff 0 -0.5

* common source
xpair_s d1_pair_s d2_pair_s g1 g2 s_pair_s 0 pair_s
r1_pair_s vdd d1_pair_s {drop/idev_s}
r2_pair_s vdd d2_pair_s {drop/idev_s}
itail_pair_s s_pair_s 0 {2*idev_s}

xpair_m d1_pair_m d2_pair_m g1 g2 s_pair_m 0 pair_m
r1_pair_m vdd d1_pair_m {drop/idev_m}
r2_pair_m vdd d2_pair_m {drop/idev_m}
itail_pair_m s_pair_m 0 {2*idev_m}

xpair_l d1_pair_l d2_pair_l g1 g2 s_pair_l 0 pair_l
r1_pair_l vdd d1_pair_l {drop/idev_l}
r2_pair_l vdd d2_pair_l {drop/idev_l}
itail_pair_l s_pair_l 0 {2*idev_l}

* split source
* the 0 V source stands in for the tail capacitor, so both halves act as one pair at dc
xpair_split_s d1_pair_split_s d2_pair_split_s g1 g2 s1_pair_split_s s2_pair_split_s 0 pair_split_s
r1_pair_split_s vdd d1_pair_split_s {drop/idev_s}
r2_pair_split_s vdd d2_pair_split_s {drop/idev_s}
vjoin_pair_split_s s1_pair_split_s s2_pair_split_s 0
i1_pair_split_s s1_pair_split_s 0 {idev_s}
i2_pair_split_s s2_pair_split_s 0 {idev_s}

xpair_split_m d1_pair_split_m d2_pair_split_m g1 g2 s1_pair_split_m s2_pair_split_m 0 pair_split_m
r1_pair_split_m vdd d1_pair_split_m {drop/idev_m}
r2_pair_split_m vdd d2_pair_split_m {drop/idev_m}
vjoin_pair_split_m s1_pair_split_m s2_pair_split_m 0
i1_pair_split_m s1_pair_split_m 0 {idev_m}
i2_pair_split_m s2_pair_split_m 0 {idev_m}

xpair_split_l d1_pair_split_l d2_pair_split_l g1 g2 s1_pair_split_l s2_pair_split_l 0 pair_split_l
r1_pair_split_l vdd d1_pair_split_l {drop/idev_l}
r2_pair_split_l vdd d2_pair_split_l {drop/idev_l}
vjoin_pair_split_l s1_pair_split_l s2_pair_split_l 0
i1_pair_split_l s1_pair_split_l 0 {idev_l}
i2_pair_split_l s2_pair_split_l 0 {idev_l}

.control
dc vdiff -60m 60m 0.25m

foreach cell pair_s pair_m pair_l pair_split_s pair_split_m pair_split_l
  * a missed meas keeps the old value, so start outside the sweep and stop on it
  let null = 1
  meas dc null when v(d1_$cell)=v(d2_$cell)
  if abs(null) > 0.5
    echo "Error: $cell has no null within the sweep"
    quit 1
  end
  * the sigma rows read one value a sample, so the signed figure carries the cell's name
  let offset_signed_uv_{$cell} = -1e6*null
  let offset_uv = abs(offset_signed_uv_{$cell})
  echo "figures of $cell"
  print offset_uv offset_signed_uv_{$cell}
end
.endc

.end
