# the ideal stand-ins of the stage cells for the tests of benches/stages/stage.sp, with corners that move their levels

name = "stages_cases"
kind = "analog"
kit = "sky130"

[library]
cells = ["stage1", "stage2", "stage3", "stage4", "stage5"]
layout = ""
schematic = "tests/cases/stages/ideal.spice"

[[bench]]
name = "stage"
deck = "benches/stages/stage.sp"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

# extremes of process, which a configuration must hold; the tests run the stand-ins at tt

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = 27

# the outputs of stage 3, and stage 1's, either side of the guard's floor of 0.6 V

[[corner]]
name = "stage3_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_stage = 3, guard_level = 0.599}

[[corner]]
name = "stage3_inside"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_stage = 3, guard_level = 0.601}

[[corner]]
name = "stage1_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_stage = 1, guard_level = 0.599}

# one output of the last stage either side of the floor, and either side of the guard's margin of 1 uV over VDD

[[corner]]
name = "out5n_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_net = 10, net_level = 0.599}

[[corner]]
name = "out5n_inside"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_net = 10, net_level = 0.601}

[[corner]]
name = "out5p_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_net = 9, net_level = 1.200002}

[[corner]]
name = "out5p_inside"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_net = 9, net_level = 1.2000005}

# the outputs of one stage past the range at the code 111 only, so only the last operating point sees them

[[corner]]
name = "stage2_over_top"
process = "tt"
vdd = 1.2
temp = 27
params = {shift_stage = 2, shift = 0.25}

[[corner]]
name = "stage4_under_top"
process = "tt"
vdd = 1.2
temp = 27
params = {shift_stage = 4, shift = -0.35}

# stage 1's output level at 0.4922 V plus half its input's, which starts 7.2 mV from it, so that three
# passes leave 0.9 mV; from 0.4938 V they leave 1.1 mV, past the deck's 1 mV

[[corner]]
name = "level_inside"
process = "tt"
vdd = 1.2
temp = 27
params = {level1 = 0.4922, level_slope = 0.5}

[[corner]]
name = "level_past"
process = "tt"
vdd = 1.2
temp = 27
params = {level1 = 0.4938, level_slope = 0.5}
