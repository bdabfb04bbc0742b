rf_vga sizing check: five stages with their mirrors, switches and ladders, gain per code, S11, operating point

* the runner puts the corner's models, the sizes file and stages.spice ahead of this body
.csparam vdd_level={vdd}

vsupply vdd 0 {vdd}
ibias vdd vbn {bias_current}
venclk enclk 0 {vdd}
vgain2 gain2 0 {vdd}
vgain1 gain1 0 {vdd}
vgain0 gain0 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source rfin 50

xamp rfin gate vb1 out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n
+ vdd 0 vbn enclk gain2 gain1 gain0 amplifier

* long reference segment of the loads' type, for the drift guard
vreference reference 0 0.1
xreference reference 0 0 sky130_fd_pr__res_xhigh_po w={load_width} l=100 mult=1 m=1

* the res_xhigh_po body's voltage terms give the operating point spurious roots with VB1 or a stage
* output far above VDD, so the bias nodes and the outputs start near their level
.nodeset v(vb1)=1 v(gate)=1
.nodeset v(out1p)=1 v(out1n)=1 v(out2p)=1 v(out2n)=1 v(out3p)=1 v(out3n)=1 v(out4p)=1 v(out4n)=1 v(out5p)=1 v(out5n)=1

cloadp out5p 0 50f
cloadn out5n 0 50f

.control
op

* operating point
let idd_ua = -1e6*i(vsupply)
let vbn_v = v(vbn)
let vb1_v = v(vb1)
let reference_ohm = 0.1/(-i(vreference))
print idd_ua vbn_v vb1_v reference_ohm
let stage1_sinkp_ua = 1e6*@m.xamp.x1.xsinkp.msky130_fd_pr__nfet_01v8[id]
let stage1_sinkp_margin_v = @m.xamp.x1.xsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x1.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let stage1_switchp_drop_v = @m.xamp.x1.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage1_switchp_margin_v = @m.xamp.x1.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x1.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage1_sinkn_ua = 1e6*@m.xamp.x1.xsinkn.msky130_fd_pr__nfet_01v8[id]
let stage1_sinkn_margin_v = @m.xamp.x1.xsinkn.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x1.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let stage1_switchn_drop_v = @m.xamp.x1.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage1_switchn_margin_v = @m.xamp.x1.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x1.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage1_diode_ua = 1e6*@m.xamp.x1.xdiode.msky130_fd_pr__nfet_01v8[id]
let stage1_diode_vds_v = @m.xamp.x1.xdiode.msky130_fd_pr__nfet_01v8[vds]
let stage1_source_v = v(xamp.x1.sourcep)
let stage1_common_v = (v(out1p) + v(out1n))/2
let stage1_balance_mv = 1000*(v(out1p) - v(out1n))
let stage1_gm_us = 1e6*@m.xamp.x1.xpairp.msky130_fd_pr__nfet_01v8_lvt[gm]
let stage1_gds_us = 1e6*@m.xamp.x1.xpairp.msky130_fd_pr__nfet_01v8_lvt[gds]
let stage1_pair_ua = 1e6*@m.xamp.x1.xpairp.msky130_fd_pr__nfet_01v8_lvt[id]
print stage1_sinkp_ua stage1_sinkp_margin_v stage1_switchp_drop_v stage1_switchp_margin_v stage1_sinkn_ua stage1_sinkn_margin_v stage1_switchn_drop_v stage1_switchn_margin_v stage1_diode_ua stage1_diode_vds_v stage1_source_v stage1_common_v stage1_balance_mv stage1_gm_us stage1_gds_us stage1_pair_ua
let stage2_sinkp_ua = 1e6*@m.xamp.x2.xsinkp.msky130_fd_pr__nfet_01v8[id]
let stage2_sinkp_margin_v = @m.xamp.x2.xsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x2.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let stage2_switchp_drop_v = @m.xamp.x2.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage2_switchp_margin_v = @m.xamp.x2.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x2.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage2_sinkn_ua = 1e6*@m.xamp.x2.xsinkn.msky130_fd_pr__nfet_01v8[id]
let stage2_sinkn_margin_v = @m.xamp.x2.xsinkn.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x2.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let stage2_switchn_drop_v = @m.xamp.x2.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage2_switchn_margin_v = @m.xamp.x2.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x2.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage2_diode_ua = 1e6*@m.xamp.x2.xdiode.msky130_fd_pr__nfet_01v8[id]
let stage2_diode_vds_v = @m.xamp.x2.xdiode.msky130_fd_pr__nfet_01v8[vds]
let stage2_source_v = v(xamp.x2.sourcep)
let stage2_common_v = (v(out2p) + v(out2n))/2
let stage2_balance_mv = 1000*(v(out2p) - v(out2n))
let stage2_gm_us = 1e6*@m.xamp.x2.xpairp.msky130_fd_pr__nfet_01v8_lvt[gm]
let stage2_gds_us = 1e6*@m.xamp.x2.xpairp.msky130_fd_pr__nfet_01v8_lvt[gds]
let stage2_pair_ua = 1e6*@m.xamp.x2.xpairp.msky130_fd_pr__nfet_01v8_lvt[id]
print stage2_sinkp_ua stage2_sinkp_margin_v stage2_switchp_drop_v stage2_switchp_margin_v stage2_sinkn_ua stage2_sinkn_margin_v stage2_switchn_drop_v stage2_switchn_margin_v stage2_diode_ua stage2_diode_vds_v stage2_source_v stage2_common_v stage2_balance_mv stage2_gm_us stage2_gds_us stage2_pair_ua
let stage3_sinkp_ua = 1e6*@m.xamp.x3.xsinkp.msky130_fd_pr__nfet_01v8[id]
let stage3_sinkp_margin_v = @m.xamp.x3.xsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x3.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let stage3_switchp_drop_v = @m.xamp.x3.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage3_switchp_margin_v = @m.xamp.x3.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x3.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage3_sinkn_ua = 1e6*@m.xamp.x3.xsinkn.msky130_fd_pr__nfet_01v8[id]
let stage3_sinkn_margin_v = @m.xamp.x3.xsinkn.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x3.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let stage3_switchn_drop_v = @m.xamp.x3.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage3_switchn_margin_v = @m.xamp.x3.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x3.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage3_diode_ua = 1e6*@m.xamp.x3.xdiode.msky130_fd_pr__nfet_01v8[id]
let stage3_diode_vds_v = @m.xamp.x3.xdiode.msky130_fd_pr__nfet_01v8[vds]
let stage3_source_v = v(xamp.x3.sourcep)
let stage3_common_v = (v(out3p) + v(out3n))/2
let stage3_balance_mv = 1000*(v(out3p) - v(out3n))
let stage3_gm_us = 1e6*@m.xamp.x3.xpairp.msky130_fd_pr__nfet_01v8_lvt[gm]
let stage3_gds_us = 1e6*@m.xamp.x3.xpairp.msky130_fd_pr__nfet_01v8_lvt[gds]
let stage3_pair_ua = 1e6*@m.xamp.x3.xpairp.msky130_fd_pr__nfet_01v8_lvt[id]
print stage3_sinkp_ua stage3_sinkp_margin_v stage3_switchp_drop_v stage3_switchp_margin_v stage3_sinkn_ua stage3_sinkn_margin_v stage3_switchn_drop_v stage3_switchn_margin_v stage3_diode_ua stage3_diode_vds_v stage3_source_v stage3_common_v stage3_balance_mv stage3_gm_us stage3_gds_us stage3_pair_ua
let stage4_sinkp_ua = 1e6*@m.xamp.x4.xsinkp.msky130_fd_pr__nfet_01v8[id]
let stage4_sinkp_margin_v = @m.xamp.x4.xsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x4.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let stage4_switchp_drop_v = @m.xamp.x4.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage4_switchp_margin_v = @m.xamp.x4.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x4.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage4_sinkn_ua = 1e6*@m.xamp.x4.xsinkn.msky130_fd_pr__nfet_01v8[id]
let stage4_sinkn_margin_v = @m.xamp.x4.xsinkn.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x4.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let stage4_switchn_drop_v = @m.xamp.x4.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage4_switchn_margin_v = @m.xamp.x4.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x4.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage4_diode_ua = 1e6*@m.xamp.x4.xdiode.msky130_fd_pr__nfet_01v8[id]
let stage4_diode_vds_v = @m.xamp.x4.xdiode.msky130_fd_pr__nfet_01v8[vds]
let stage4_source_v = v(xamp.x4.sourcep)
let stage4_common_v = (v(out4p) + v(out4n))/2
let stage4_balance_mv = 1000*(v(out4p) - v(out4n))
let stage4_gm_us = 1e6*@m.xamp.x4.xpairp.msky130_fd_pr__nfet_01v8_lvt[gm]
let stage4_gds_us = 1e6*@m.xamp.x4.xpairp.msky130_fd_pr__nfet_01v8_lvt[gds]
let stage4_pair_ua = 1e6*@m.xamp.x4.xpairp.msky130_fd_pr__nfet_01v8_lvt[id]
print stage4_sinkp_ua stage4_sinkp_margin_v stage4_switchp_drop_v stage4_switchp_margin_v stage4_sinkn_ua stage4_sinkn_margin_v stage4_switchn_drop_v stage4_switchn_margin_v stage4_diode_ua stage4_diode_vds_v stage4_source_v stage4_common_v stage4_balance_mv stage4_gm_us stage4_gds_us stage4_pair_ua
let stage5_sinkp_ua = 1e6*@m.xamp.x5.xsinkp.msky130_fd_pr__nfet_01v8[id]
let stage5_sinkp_margin_v = @m.xamp.x5.xsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x5.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
let stage5_switchp_drop_v = @m.xamp.x5.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage5_switchp_margin_v = @m.xamp.x5.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x5.xswitchp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage5_sinkn_ua = 1e6*@m.xamp.x5.xsinkn.msky130_fd_pr__nfet_01v8[id]
let stage5_sinkn_margin_v = @m.xamp.x5.xsinkn.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.x5.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
let stage5_switchn_drop_v = @m.xamp.x5.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds]
let stage5_switchn_margin_v = @m.xamp.x5.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.x5.xswitchn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let stage5_diode_ua = 1e6*@m.xamp.x5.xdiode.msky130_fd_pr__nfet_01v8[id]
let stage5_diode_vds_v = @m.xamp.x5.xdiode.msky130_fd_pr__nfet_01v8[vds]
let stage5_source_v = v(xamp.x5.sourcep)
let stage5_common_v = (v(out5p) + v(out5n))/2
let stage5_balance_mv = 1000*(v(out5p) - v(out5n))
let stage5_gm_us = 1e6*@m.xamp.x5.xpairp.msky130_fd_pr__nfet_01v8_lvt[gm]
let stage5_gds_us = 1e6*@m.xamp.x5.xpairp.msky130_fd_pr__nfet_01v8_lvt[gds]
let stage5_pair_ua = 1e6*@m.xamp.x5.xpairp.msky130_fd_pr__nfet_01v8_lvt[id]
print stage5_sinkp_ua stage5_sinkp_margin_v stage5_switchp_drop_v stage5_switchp_margin_v stage5_sinkn_ua stage5_sinkn_margin_v stage5_switchn_drop_v stage5_switchn_margin_v stage5_diode_ua stage5_diode_vds_v stage5_source_v stage5_common_v stage5_balance_mv stage5_gm_us stage5_gds_us stage5_pair_ua
let replica_sink_ua = 1e6*@m.xamp.xinput.xrsink.msky130_fd_pr__nfet_01v8[id]
let replica_sink_margin_v = @m.xamp.xinput.xrsink.msky130_fd_pr__nfet_01v8[vds] - @m.xamp.xinput.xrsink.msky130_fd_pr__nfet_01v8[vdsat]
let replica_switch_drop_v = @m.xamp.xinput.xrswitch.msky130_fd_pr__nfet_01v8_lvt[vds]
let replica_switch_margin_v = @m.xamp.xinput.xrswitch.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xamp.xinput.xrswitch.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print replica_sink_ua replica_sink_margin_v replica_switch_drop_v replica_switch_margin_v

* gain at 315 MHz and S11 from 300 to 330 MHz for each code; the source's EMF is 1 V
alter vgain2 dc = $&vdd_level
alter vgain1 dc = $&vdd_level
alter vgain0 dc = $&vdd_level
ac lin 7 300meg 330meg
let gain = db((v(out5p) - v(out5n))/0.5)
let gain_g3_db = gain[3]
let s11 = db(2*v(rfin) - 1)
let s11_g3_db = vecmax(s11)
let stage1_g3_db = db((v(out1p) - v(out1n))/(v(gate) - v(xamp.gate_ref)))[3]
let stage2_g3_db = db((v(out2p) - v(out2n))/(v(out1p) - v(out1n)))[3]
let stage3_g3_db = db((v(out3p) - v(out3n))/(v(out2p) - v(out2n)))[3]
let stage4_g3_db = db((v(out4p) - v(out4n))/(v(out3p) - v(out3n)))[3]
let stage5_g3_db = db((v(out5p) - v(out5n))/(v(out4p) - v(out4n)))[3]
print gain_g3_db s11_g3_db stage1_g3_db stage2_g3_db stage3_g3_db stage4_g3_db stage5_g3_db
alter vgain2 dc = 0
alter vgain1 dc = $&vdd_level
alter vgain0 dc = $&vdd_level
ac lin 7 300meg 330meg
let gain = db((v(out5p) - v(out5n))/0.5)
let gain_g2_db = gain[3]
let s11 = db(2*v(rfin) - 1)
let s11_g2_db = vecmax(s11)
let stage1_g2_db = db((v(out1p) - v(out1n))/(v(gate) - v(xamp.gate_ref)))[3]
let stage2_g2_db = db((v(out2p) - v(out2n))/(v(out1p) - v(out1n)))[3]
let stage3_g2_db = db((v(out3p) - v(out3n))/(v(out2p) - v(out2n)))[3]
let stage4_g2_db = db((v(out4p) - v(out4n))/(v(out3p) - v(out3n)))[3]
let stage5_g2_db = db((v(out5p) - v(out5n))/(v(out4p) - v(out4n)))[3]
print gain_g2_db s11_g2_db stage1_g2_db stage2_g2_db stage3_g2_db stage4_g2_db stage5_g2_db
alter vgain2 dc = 0
alter vgain1 dc = 0
alter vgain0 dc = $&vdd_level
ac lin 7 300meg 330meg
let gain = db((v(out5p) - v(out5n))/0.5)
let gain_g1_db = gain[3]
let s11 = db(2*v(rfin) - 1)
let s11_g1_db = vecmax(s11)
let stage1_g1_db = db((v(out1p) - v(out1n))/(v(gate) - v(xamp.gate_ref)))[3]
let stage2_g1_db = db((v(out2p) - v(out2n))/(v(out1p) - v(out1n)))[3]
let stage3_g1_db = db((v(out3p) - v(out3n))/(v(out2p) - v(out2n)))[3]
let stage4_g1_db = db((v(out4p) - v(out4n))/(v(out3p) - v(out3n)))[3]
let stage5_g1_db = db((v(out5p) - v(out5n))/(v(out4p) - v(out4n)))[3]
print gain_g1_db s11_g1_db stage1_g1_db stage2_g1_db stage3_g1_db stage4_g1_db stage5_g1_db
alter vgain2 dc = 0
alter vgain1 dc = 0
alter vgain0 dc = 0
ac lin 7 300meg 330meg
let gain = db((v(out5p) - v(out5n))/0.5)
let gain_g0_db = gain[3]
let s11 = db(2*v(rfin) - 1)
let s11_g0_db = vecmax(s11)
let stage1_g0_db = db((v(out1p) - v(out1n))/(v(gate) - v(xamp.gate_ref)))[3]
let stage2_g0_db = db((v(out2p) - v(out2n))/(v(out1p) - v(out1n)))[3]
let stage3_g0_db = db((v(out3p) - v(out3n))/(v(out2p) - v(out2n)))[3]
let stage4_g0_db = db((v(out4p) - v(out4n))/(v(out3p) - v(out3n)))[3]
let stage5_g0_db = db((v(out5p) - v(out5n))/(v(out4p) - v(out4n)))[3]
print gain_g0_db s11_g0_db stage1_g0_db stage2_g0_db stage3_g0_db stage4_g0_db stage5_g0_db
.endc

.end
