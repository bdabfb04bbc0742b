* written by python3 -m alnrfcells.sizing from build/gmid/table.csv and xschem/rf_vga/node_capacitance.toml, plan resize32_18; do not edit, run make sizes
.param bias_current=1e-05
.param unit_current=1.66667e-06
.param load_width=0.35
.param input_wiring=2e-14
.param sink_width=2
.param sink_length=0.5
.param mirror_switch_width=1
.param mirror_switch_length=8
.param mirror_switch_fingers=1
.param mim_width=10
.param mim_length=10
.param shunt_width=2.85
.param shunt_length=3.65
.param shunt_segments=8
.param bias_width=0.35
.param bias_length=2
.param bias_segments=4
.param coupling_units=24
.param decoupling_units=24
.param replica_load_length=20.36
.param replica_device_width=2.38
.param replica_device_length=0.25
.param replica_device_fingers=4
.param replica_sink_units=4
.param stage1_pair_width=4.75
.param stage1_pair_length=0.25
.param stage1_pair_fingers=16
.param stage1_load_length=2.57
.param stage1_load_segments=4
.param stage1_switch_width=2
.param stage1_switch_length=0.15
.param stage1_switch_fingers=8
.param stage1_sink_units=32
.param stage1_diode_units=1
.param stage1_sink_current=5.33333e-05
.param stage1_tail_units=24
.param stage1_ladder_length=0.35
.param stage1_wiring=4.2439e-14
.param stage1_coupling=6.788e-15
.param stage1_ladder_width1=1.47
.param stage1_ladder_width2=1.5
.param stage1_ladder_width3=1.67
.param stage1_ladder_fingers1=1
.param stage1_ladder_fingers2=1
.param stage1_ladder_fingers3=1
.param stage2_pair_width=4.26
.param stage2_pair_length=0.25
.param stage2_pair_fingers=4
.param stage2_load_length=4.55
.param stage2_load_segments=4
.param stage2_switch_width=2
.param stage2_switch_length=0.15
.param stage2_switch_fingers=4
.param stage2_sink_units=18
.param stage2_diode_units=1
.param stage2_sink_current=3e-05
.param stage2_tail_units=6
.param stage2_ladder_length=0.35
.param stage2_wiring=2.3621e-14
.param stage2_coupling=5.167e-15
.param stage2_ladder_width1=0.62
.param stage2_ladder_width2=0.67
.param stage2_ladder_width3=0.76
.param stage2_ladder_fingers1=1
.param stage2_ladder_fingers2=1
.param stage2_ladder_fingers3=1
.param stage3_pair_width=1.89
.param stage3_pair_length=0.25
.param stage3_pair_fingers=4
.param stage3_load_length=10.2
.param stage3_load_segments=4
.param stage3_switch_width=2
.param stage3_switch_length=0.15
.param stage3_switch_fingers=4
.param stage3_sink_units=8
.param stage3_diode_units=1
.param stage3_sink_current=1.33333e-05
.param stage3_tail_units=6
.param stage3_ladder_length=0.35
.param stage3_wiring=2.0551e-14
.param stage3_coupling=4.898e-15
.param stage3_ladder_width1=0.55
.param stage3_ladder_width2=0.56
.param stage3_ladder_width3=0.57
.param stage3_ladder_fingers1=1
.param stage3_ladder_fingers2=1
.param stage3_ladder_fingers3=1
.param stage4_pair_width=1.89
.param stage4_pair_length=0.25
.param stage4_pair_fingers=4
.param stage4_load_length=10.2
.param stage4_load_segments=4
.param stage4_switch_width=2
.param stage4_switch_length=0.15
.param stage4_switch_fingers=4
.param stage4_sink_units=8
.param stage4_diode_units=1
.param stage4_sink_current=1.33333e-05
.param stage4_tail_units=6
.param stage4_ladder_length=0.35
.param stage4_wiring=2.0768e-14
.param stage4_coupling=4.929e-15
.param stage4_ladder_width1=0.62
.param stage4_ladder_width2=0.63
.param stage4_ladder_width3=0.64
.param stage4_ladder_fingers1=1
.param stage4_ladder_fingers2=1
.param stage4_ladder_fingers3=1
.param stage5_pair_width=2.37
.param stage5_pair_length=0.25
.param stage5_pair_fingers=4
.param stage5_load_length=8.16
.param stage5_load_segments=4
.param stage5_switch_width=2
.param stage5_switch_length=0.15
.param stage5_switch_fingers=4
.param stage5_sink_units=10
.param stage5_diode_units=1
.param stage5_sink_current=1.66667e-05
.param stage5_tail_units=6
.param stage5_ladder_length=0.35
.param stage5_wiring=1.6167e-14
.param stage5_coupling=2.248e-15
.param stage5_ladder_width1=0.83
.param stage5_ladder_width2=0.84
.param stage5_ladder_width3=0.85
.param stage5_ladder_fingers1=1
.param stage5_ladder_fingers2=1
.param stage5_ladder_fingers3=1
