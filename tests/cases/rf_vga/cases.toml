# stand-ins of rf_vga for the tests of benches/rf_vga, one chosen by -D case=NAME (tests/cases/rf_vga/NAME.spice)

name = "rf_vga_cases"
kind = "analog"
kit = "sky130"

[vars]
case = "vcvs"

[[cell]]
name = "rf_vga"
layout = ""
schematic = "tests/cases/rf_vga/$case.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

# 290 K, the noise figure's reference temperature
[[corner]]
name = "tt_reference"
process = "tt"
vdd = 1.2
temp = 16.85

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
res = "high"
cap = "high"

# levels of VB1, IBIAS and the stage outputs in guard.spice, 10 mV either side of each end of the supply

[[corner]]
name = "vb1_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_vb1 = 1.21}

[[corner]]
name = "vb1_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_vb1 = -0.01}

[[corner]]
name = "ibias_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_ibias = 1.21}

[[corner]]
name = "ibias_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_ibias = -0.01}

[[corner]]
name = "inside_high"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_vb1 = 1.19, guard_ibias = 1.19, guard_common = 1.19}

[[corner]]
name = "inside_low"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_vb1 = 0.01, guard_ibias = 0.01, guard_common = 0.01}

# VB1 10 mV above VDD with ENCLK low only, and at the code 111 only

[[corner]]
name = "vb1_over_disabled"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_disabled_shift = 0.61}

[[corner]]
name = "vb1_over_top"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_top_shift = 0.61}

# one stage output 10 mV either side of the supply, the others at 1 V

[[corner]]
name = "out1p_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 1, guard_level = 1.21}

[[corner]]
name = "out1p_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 1, guard_level = -0.01}

[[corner]]
name = "out1n_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 2, guard_level = 1.21}

[[corner]]
name = "out1n_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 2, guard_level = -0.01}

[[corner]]
name = "out2p_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 3, guard_level = 1.21}

[[corner]]
name = "out2p_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 3, guard_level = -0.01}

[[corner]]
name = "out2n_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 4, guard_level = 1.21}

[[corner]]
name = "out2n_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 4, guard_level = -0.01}

[[corner]]
name = "out3p_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 5, guard_level = 1.21}

[[corner]]
name = "out3p_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 5, guard_level = -0.01}

[[corner]]
name = "out3n_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 6, guard_level = 1.21}

[[corner]]
name = "out3n_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 6, guard_level = -0.01}

[[corner]]
name = "out4p_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 7, guard_level = 1.21}

[[corner]]
name = "out4p_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 7, guard_level = -0.01}

[[corner]]
name = "out4n_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 8, guard_level = 1.21}

[[corner]]
name = "out4n_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 8, guard_level = -0.01}

[[corner]]
name = "outp_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 9, guard_level = 1.21}

[[corner]]
name = "outp_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 9, guard_level = -0.01}

[[corner]]
name = "outn_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 10, guard_level = 1.21}

[[corner]]
name = "outn_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 10, guard_level = -0.01}

# one stage output either side of the guard's margin of 1 uV beyond each end of the supply

[[corner]]
name = "out4n_margin_over"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 8, guard_level = 1.200002}

[[corner]]
name = "out4n_margin_inside"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 8, guard_level = 1.2000005}

[[corner]]
name = "out1p_margin_under"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 1, guard_level = -2e-6}

[[corner]]
name = "out1p_margin_inside"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_output = 1, guard_level = -5e-7}

[[bench]]
name = "ac"
deck = "benches/rf_vga/ac.sp"
post = "python3 benches/rf_vga/ac.py"

[[bench]]
name = "s11"
deck = "benches/rf_vga/s11.sp"
post = "python3 benches/rf_vga/s11.py"

[[bench]]
name = "supply"
deck = "benches/rf_vga/supply.sp"
post = "python3 benches/rf_vga/supply.py"

[[bench]]
name = "noise"
deck = "benches/rf_vga/noise.sp"
post = "python3 benches/rf_vga/noise.py"

[[bench]]
name = "enable"
deck = "benches/rf_vga/enable.sp"
post = "python3 benches/rf_vga/envelope.py"

[[bench]]
name = "enable_weak"
deck = "benches/rf_vga/enable_weak.sp"
post = "python3 benches/rf_vga/envelope.py --level -90 --codes 111"

[[bench]]
name = "p1db"
deck = "benches/rf_vga/p1db.sp"
post = "python3 benches/rf_vga/compression.py"
