* differential pair offset testbench, edge sizes
* offset_signed_uv (uV) is the source in series with G1, positive at the gate, that an
* ideal pair needs to give the measured outputs, that is -V(G1,G2) where V(D1) = V(D2)
* bias: about 0.15 uA a square of each device, as the primitives' pairs, from ideal sinks
* (7.5 uA for 4 x 2 um / 0.16 um, 14 uA for 8 x 2.01 um / 0.17 um), loads dropping 0.25 V,
* gates at 0.75 V common mode

.param vcm=0.75 drop=0.25
.param idev_nf4=7.5u idev_nf8=14u

vsupply vdd 0 {vdd}
vcm cm 0 {vcm}
vdiff diff 0 0
eg1 g1 cm diff 0 0.5
eg2 g2 cm diff 0 -0.5

* common source
xpair_w2_l0p16_nf4 d1_pair_w2_l0p16_nf4 d2_pair_w2_l0p16_nf4 g1 g2 s_pair_w2_l0p16_nf4 0 pair_w2_l0p16_nf4
r1_pair_w2_l0p16_nf4 vdd d1_pair_w2_l0p16_nf4 {drop/idev_nf4}
r2_pair_w2_l0p16_nf4 vdd d2_pair_w2_l0p16_nf4 {drop/idev_nf4}
itail_pair_w2_l0p16_nf4 s_pair_w2_l0p16_nf4 0 {2*idev_nf4}

* split source
* the 0 V source stands in for the tail capacitor, so both halves act as one pair at dc
xpair_split_w2p01_l0p17_nf8 d1_pair_split_w2p01_l0p17_nf8 d2_pair_split_w2p01_l0p17_nf8 g1 g2 s1_pair_split_w2p01_l0p17_nf8 s2_pair_split_w2p01_l0p17_nf8 0 pair_split_w2p01_l0p17_nf8
r1_pair_split_w2p01_l0p17_nf8 vdd d1_pair_split_w2p01_l0p17_nf8 {drop/idev_nf8}
r2_pair_split_w2p01_l0p17_nf8 vdd d2_pair_split_w2p01_l0p17_nf8 {drop/idev_nf8}
vjoin_pair_split_w2p01_l0p17_nf8 s1_pair_split_w2p01_l0p17_nf8 s2_pair_split_w2p01_l0p17_nf8 0
i1_pair_split_w2p01_l0p17_nf8 s1_pair_split_w2p01_l0p17_nf8 0 {idev_nf8}
i2_pair_split_w2p01_l0p17_nf8 s2_pair_split_w2p01_l0p17_nf8 0 {idev_nf8}

.control
dc vdiff -60m 60m 0.25m

foreach cell pair_w2_l0p16_nf4 pair_split_w2p01_l0p17_nf8
  * a missed meas keeps the old value, so start outside the sweep and stop on it
  let null = 1
  meas dc null when v(d1_$cell)=v(d2_$cell)
  if abs(null) > 0.5
    echo "Error: $cell has no null within the sweep"
    quit 1
  end
  let offset_signed_uv = -1e6*null
  let offset_uv = abs(offset_signed_uv)
  echo "figures of $cell"
  print offset_uv offset_signed_uv
end
.endc

.end
