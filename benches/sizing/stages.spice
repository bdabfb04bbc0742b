* sized stages of rf_vga for the schematic-level check, from kit devices; the wiring and coupling capacitors are bench elements

.subckt stage inp inn outp outn vdd vss vbn vb1 enclk gain2 gain1 gain0
+ pair_width=4 pair_length=0.15 pair_fingers=4
+ load_width=0.35 load_length=7.1 load_segments=4
+ switch_width=2 switch_length=0.15 switch_fingers=2
+ sink_width=2 sink_length=1 sink_units=2 diode_units=1
+ mirror_switch_width=1 mirror_switch_length=8 mirror_switch_fingers=1
+ ladder_length=0.5 ladder_width1=0.42 ladder_width2=0.45 ladder_width3=0.48
+ ladder_fingers1=1 ladder_fingers2=1 ladder_fingers3=1
+ mim_width=10 mim_length=10 tail_units=4 wiring=15f coupling=0

* loads
xloadp vdd outp vss sky130_fd_pr__res_xhigh_po w={load_width} l={load_length} mult={load_segments} m={load_segments}
xloadn vdd outn vss sky130_fd_pr__res_xhigh_po w={load_width} l={load_length} mult={load_segments} m={load_segments}

* pair, split sources
xpairp outn inp sourcep vss sky130_fd_pr__nfet_01v8_lvt w={pair_width} l={pair_length} nf=1 mult={pair_fingers} m={pair_fingers}
+ ad={0.29*pair_width} as={0.29*pair_width} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
xpairn outp inn sourcen vss sky130_fd_pr__nfet_01v8_lvt w={pair_width} l={pair_length} nf=1 mult={pair_fingers} m={pair_fingers}
+ ad={0.29*pair_width} as={0.29*pair_width} pd={2*(pair_width+0.29)} ps={2*(pair_width+0.29)}
xtail sourcep sourcen sky130_fd_pr__cap_mim_m3_1 w={mim_width} l={mim_length} mult={tail_units} m={tail_units}

* switches between the sources and the sinks
xswitchp sourcep enclk tailp vss sky130_fd_pr__nfet_01v8_lvt w={switch_width} l={switch_length} nf=1 mult={switch_fingers} m={switch_fingers}
+ ad={0.29*switch_width} as={0.29*switch_width} pd={2*(switch_width+0.29)} ps={2*(switch_width+0.29)}
xswitchn sourcen enclk tailn vss sky130_fd_pr__nfet_01v8_lvt w={switch_width} l={switch_length} nf=1 mult={switch_fingers} m={switch_fingers}
+ ad={0.29*switch_width} as={0.29*switch_width} pd={2*(switch_width+0.29)} ps={2*(switch_width+0.29)}

* mirror: a unit is two fingers; the diode's replica switch is always on
xsinkp tailp vbn vss vss sky130_fd_pr__nfet_01v8 w={sink_width} l={sink_length} nf=1 mult={2*sink_units} m={2*sink_units}
+ ad={0.29*sink_width} as={0.29*sink_width} pd={2*(sink_width+0.29)} ps={2*(sink_width+0.29)}
xsinkn tailn vbn vss vss sky130_fd_pr__nfet_01v8 w={sink_width} l={sink_length} nf=1 mult={2*sink_units} m={2*sink_units}
+ ad={0.29*sink_width} as={0.29*sink_width} pd={2*(sink_width+0.29)} ps={2*(sink_width+0.29)}
xreplica vbn vdd diode vss sky130_fd_pr__nfet_01v8 w={mirror_switch_width} l={mirror_switch_length} nf=1 mult={mirror_switch_fingers} m={mirror_switch_fingers}
+ ad={0.29*mirror_switch_width} as={0.29*mirror_switch_width} pd={2*(mirror_switch_width+0.29)} ps={2*(mirror_switch_width+0.29)}
xdiode diode vbn vss vss sky130_fd_pr__nfet_01v8 w={sink_width} l={sink_length} nf=1 mult={2*diode_units} m={2*diode_units}
+ ad={0.29*sink_width} as={0.29*sink_width} pd={2*(sink_width+0.29)} ps={2*(sink_width+0.29)}

* ladder, a segment on with its gate low; ladder_scale moves the on-conductance to the extracted figure
* at the cold corners
xladder1 outp gain2 outn vdd sky130_fd_pr__pfet_01v8_lvt w={ladder_width1*ladder_scale} l={ladder_length} nf=1 mult={ladder_fingers1} m={ladder_fingers1}
+ ad={0.29*ladder_width1*ladder_scale} as={0.29*ladder_width1*ladder_scale} pd={2*(ladder_width1*ladder_scale+0.29)} ps={2*(ladder_width1*ladder_scale+0.29)}
xladder2 outp gain1 outn vdd sky130_fd_pr__pfet_01v8_lvt w={ladder_width2*ladder_scale} l={ladder_length} nf=1 mult={ladder_fingers2} m={ladder_fingers2}
+ ad={0.29*ladder_width2*ladder_scale} as={0.29*ladder_width2*ladder_scale} pd={2*(ladder_width2*ladder_scale+0.29)} ps={2*(ladder_width2*ladder_scale+0.29)}
xladder3 outp gain0 outn vdd sky130_fd_pr__pfet_01v8_lvt w={ladder_width3*ladder_scale} l={ladder_length} nf=1 mult={ladder_fingers3} m={ladder_fingers3}
+ ad={0.29*ladder_width3*ladder_scale} as={0.29*ladder_width3*ladder_scale} pd={2*(ladder_width3*ladder_scale+0.29)} ps={2*(ladder_width3*ladder_scale+0.29)}

* wiring of each output to ground and between the outputs
cwirep outp vss {wiring}
cwiren outn vss {wiring}
ccouple outp outn {coupling}
.ends stage

.subckt input rfin gate gate_ref vb1 vdd vss vbn
+ shunt_width=2.85 shunt_length=3.66 shunt_segments=8
+ bias_width=0.35 bias_length=2 bias_segments=4
+ mim_width=10 mim_length=10 coupling_units=4 decoupling_units=4
+ load_width=0.35 load_length=3.5
+ device_width=4 device_length=0.15 device_fingers=1
+ switch_width=2 switch_length=0.15 switch_fingers=1
+ sink_width=2 sink_length=1 sink_units=1 wiring=15f
+ mirror_switch_width=1 mirror_switch_length=8 mirror_switch_fingers=1

* shunt match to VSS, coupling capacitor, gate bias resistor in series segments
xshunt rfin vss vss sky130_fd_pr__res_high_po w={shunt_width} l={shunt_length} mult={shunt_segments} m={shunt_segments}
xcoupling rfin gate sky130_fd_pr__cap_mim_m3_1 w={mim_width} l={mim_length} mult={coupling_units} m={coupling_units}
xbias1 vb1 bias1 vss sky130_fd_pr__res_xhigh_po w={bias_width} l={bias_length} mult=1 m=1
xbias2 bias1 bias2 vss sky130_fd_pr__res_xhigh_po w={bias_width} l={bias_length} mult=1 m=1
xbias3 bias2 bias3 vss sky130_fd_pr__res_xhigh_po w={bias_width} l={bias_length} mult=1 m=1
xbias4 bias3 gate vss sky130_fd_pr__res_xhigh_po w={bias_width} l={bias_length} mult=1 m=1
cwire gate vss {wiring}

* stage 1's reference gate follows VB1 through its own RB and a capacitor like CC
xref1 vb1 ref1 vss sky130_fd_pr__res_xhigh_po w={bias_width} l={bias_length} mult=1 m=1
xref2 ref1 ref2 vss sky130_fd_pr__res_xhigh_po w={bias_width} l={bias_length} mult=1 m=1
xref3 ref2 ref3 vss sky130_fd_pr__res_xhigh_po w={bias_width} l={bias_length} mult=1 m=1
xref4 ref3 gate_ref vss sky130_fd_pr__res_xhigh_po w={bias_width} l={bias_length} mult=1 m=1
xrefcap gate_ref vss sky130_fd_pr__cap_mim_m3_1 w={mim_width} l={mim_length} mult={coupling_units} m={coupling_units}
cwire_ref gate_ref vss {wiring}

* VB1 replica of the first stage's half circuit, always on, and its decoupling
xrload vdd vb1 vss sky130_fd_pr__res_xhigh_po w={load_width} l={load_length} mult=4 m=4
xrdevice vb1 vb1 rsource vss sky130_fd_pr__nfet_01v8_lvt w={device_width} l={device_length} nf=1 mult={device_fingers} m={device_fingers}
+ ad={0.29*device_width} as={0.29*device_width} pd={2*(device_width+0.29)} ps={2*(device_width+0.29)}
xrswitch rsource vdd rtail vss sky130_fd_pr__nfet_01v8_lvt w={switch_width} l={switch_length} nf=1 mult={switch_fingers} m={switch_fingers}
+ ad={0.29*switch_width} as={0.29*switch_width} pd={2*(switch_width+0.29)} ps={2*(switch_width+0.29)}
xrsink rtail vbn vss vss sky130_fd_pr__nfet_01v8 w={sink_width} l={sink_length} nf=1 mult={2*sink_units} m={2*sink_units}
+ ad={0.29*sink_width} as={0.29*sink_width} pd={2*(sink_width+0.29)} ps={2*(sink_width+0.29)}

* the bias mirror's own diode and replica switch, beside the stages' diodes on VBN
xrreplica vbn vdd rdiode vss sky130_fd_pr__nfet_01v8 w={mirror_switch_width} l={mirror_switch_length} nf=1 mult={mirror_switch_fingers} m={mirror_switch_fingers}
+ ad={0.29*mirror_switch_width} as={0.29*mirror_switch_width} pd={2*(mirror_switch_width+0.29)} ps={2*(mirror_switch_width+0.29)}
xrdiode rdiode vbn vss vss sky130_fd_pr__nfet_01v8 w={sink_width} l={sink_length} nf=1 mult=2 m=2
+ ad={0.29*sink_width} as={0.29*sink_width} pd={2*(sink_width+0.29)} ps={2*(sink_width+0.29)}
xdecoupling vb1 vss sky130_fd_pr__cap_mim_m3_1 w={mim_width} l={mim_length} mult={decoupling_units} m={decoupling_units}
.ends input

* the chain as the sizes file gives it
.subckt amplifier rfin gate vb1 out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n
+ vdd vss vbn enclk gain2 gain1 gain0
xinput rfin gate gate_ref vb1 vdd vss vbn input
+ shunt_width={shunt_width} shunt_length={shunt_length} shunt_segments={shunt_segments}
+ bias_width={bias_width} bias_length={bias_length}
+ mim_width={mim_width} mim_length={mim_length} coupling_units={coupling_units} decoupling_units={decoupling_units}
+ load_width={load_width} load_length={replica_load_length}
+ device_width={replica_device_width} device_length={replica_device_length} device_fingers={replica_device_fingers}
+ switch_width={replica_device_width} switch_length={replica_device_length} switch_fingers={replica_device_fingers}
+ sink_width={sink_width} sink_length={sink_length} sink_units={replica_sink_units} wiring={input_wiring}
+ mirror_switch_width={mirror_switch_width} mirror_switch_length={mirror_switch_length}
+ mirror_switch_fingers={mirror_switch_fingers}

x1 gate gate_ref out1p out1n vdd vss vbn vb1 enclk gain2 gain1 gain0 stage
+ pair_width={stage1_pair_width} pair_length={stage1_pair_length} pair_fingers={stage1_pair_fingers}
+ load_width={load_width} load_length={stage1_load_length} load_segments={stage1_load_segments}
+ switch_width={stage1_switch_width} switch_length={stage1_switch_length} switch_fingers={stage1_switch_fingers}
+ sink_width={sink_width} sink_length={sink_length} sink_units={stage1_sink_units} diode_units={stage1_diode_units}
+ mirror_switch_width={mirror_switch_width} mirror_switch_length={mirror_switch_length}
+ mirror_switch_fingers={mirror_switch_fingers}
+ ladder_length={stage1_ladder_length} ladder_width1={stage1_ladder_width1} ladder_width2={stage1_ladder_width2}
+ ladder_width3={stage1_ladder_width3} ladder_fingers1={stage1_ladder_fingers1} ladder_fingers2={stage1_ladder_fingers2}
+ ladder_fingers3={stage1_ladder_fingers3} mim_width={mim_width} mim_length={mim_length} tail_units={stage1_tail_units}
+ wiring={stage1_wiring} coupling={stage1_coupling}
x2 out1p out1n out2p out2n vdd vss vbn vb1 enclk gain2 gain1 gain0 stage
+ pair_width={stage2_pair_width} pair_length={stage2_pair_length} pair_fingers={stage2_pair_fingers}
+ load_width={load_width} load_length={stage2_load_length} load_segments={stage2_load_segments}
+ switch_width={stage2_switch_width} switch_length={stage2_switch_length} switch_fingers={stage2_switch_fingers}
+ sink_width={sink_width} sink_length={sink_length} sink_units={stage2_sink_units} diode_units={stage2_diode_units}
+ mirror_switch_width={mirror_switch_width} mirror_switch_length={mirror_switch_length}
+ mirror_switch_fingers={mirror_switch_fingers}
+ ladder_length={stage2_ladder_length} ladder_width1={stage2_ladder_width1} ladder_width2={stage2_ladder_width2}
+ ladder_width3={stage2_ladder_width3} ladder_fingers1={stage2_ladder_fingers1} ladder_fingers2={stage2_ladder_fingers2}
+ ladder_fingers3={stage2_ladder_fingers3} mim_width={mim_width} mim_length={mim_length} tail_units={stage2_tail_units}
+ wiring={stage2_wiring} coupling={stage2_coupling}
x3 out2p out2n out3p out3n vdd vss vbn vb1 enclk gain2 gain1 gain0 stage
+ pair_width={stage3_pair_width} pair_length={stage3_pair_length} pair_fingers={stage3_pair_fingers}
+ load_width={load_width} load_length={stage3_load_length} load_segments={stage3_load_segments}
+ switch_width={stage3_switch_width} switch_length={stage3_switch_length} switch_fingers={stage3_switch_fingers}
+ sink_width={sink_width} sink_length={sink_length} sink_units={stage3_sink_units} diode_units={stage3_diode_units}
+ mirror_switch_width={mirror_switch_width} mirror_switch_length={mirror_switch_length}
+ mirror_switch_fingers={mirror_switch_fingers}
+ ladder_length={stage3_ladder_length} ladder_width1={stage3_ladder_width1} ladder_width2={stage3_ladder_width2}
+ ladder_width3={stage3_ladder_width3} ladder_fingers1={stage3_ladder_fingers1} ladder_fingers2={stage3_ladder_fingers2}
+ ladder_fingers3={stage3_ladder_fingers3} mim_width={mim_width} mim_length={mim_length} tail_units={stage3_tail_units}
+ wiring={stage3_wiring} coupling={stage3_coupling}
x4 out3p out3n out4p out4n vdd vss vbn vb1 enclk gain2 gain1 gain0 stage
+ pair_width={stage4_pair_width} pair_length={stage4_pair_length} pair_fingers={stage4_pair_fingers}
+ load_width={load_width} load_length={stage4_load_length} load_segments={stage4_load_segments}
+ switch_width={stage4_switch_width} switch_length={stage4_switch_length} switch_fingers={stage4_switch_fingers}
+ sink_width={sink_width} sink_length={sink_length} sink_units={stage4_sink_units} diode_units={stage4_diode_units}
+ mirror_switch_width={mirror_switch_width} mirror_switch_length={mirror_switch_length}
+ mirror_switch_fingers={mirror_switch_fingers}
+ ladder_length={stage4_ladder_length} ladder_width1={stage4_ladder_width1} ladder_width2={stage4_ladder_width2}
+ ladder_width3={stage4_ladder_width3} ladder_fingers1={stage4_ladder_fingers1} ladder_fingers2={stage4_ladder_fingers2}
+ ladder_fingers3={stage4_ladder_fingers3} mim_width={mim_width} mim_length={mim_length} tail_units={stage4_tail_units}
+ wiring={stage4_wiring} coupling={stage4_coupling}
x5 out4p out4n out5p out5n vdd vss vbn vb1 enclk gain2 gain1 gain0 stage
+ pair_width={stage5_pair_width} pair_length={stage5_pair_length} pair_fingers={stage5_pair_fingers}
+ load_width={load_width} load_length={stage5_load_length} load_segments={stage5_load_segments}
+ switch_width={stage5_switch_width} switch_length={stage5_switch_length} switch_fingers={stage5_switch_fingers}
+ sink_width={sink_width} sink_length={sink_length} sink_units={stage5_sink_units} diode_units={stage5_diode_units}
+ mirror_switch_width={mirror_switch_width} mirror_switch_length={mirror_switch_length}
+ mirror_switch_fingers={mirror_switch_fingers}
+ ladder_length={stage5_ladder_length} ladder_width1={stage5_ladder_width1} ladder_width2={stage5_ladder_width2}
+ ladder_width3={stage5_ladder_width3} ladder_fingers1={stage5_ladder_fingers1} ladder_fingers2={stage5_ladder_fingers2}
+ ladder_fingers3={stage5_ladder_fingers3} mim_width={mim_width} mim_length={mim_length} tail_units={stage5_tail_units}
+ wiring={stage5_wiring} coupling={stage5_coupling}
.ends amplifier
