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

# levels of VB1 and IBIAS in guard.spice, 10 mV either side of each end of the supply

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
params = {guard_vb1 = 1.19, guard_ibias = 1.19}

[[corner]]
name = "inside_low"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_vb1 = 0.01, guard_ibias = 0.01}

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

# stage outputs 10 mV above VDD, so that the loads carry no current from it

[[corner]]
name = "outputs_over_supply"
process = "tt"
vdd = 1.2
temp = 27
params = {guard_common = 1.21}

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
