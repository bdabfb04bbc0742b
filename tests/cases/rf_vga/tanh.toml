include = "signoff/rf_vga.limits.toml"
name = "rf_vga_tanh"

[[cell]]
name = "rf_vga"
layout = ""
schematic = "tests/cases/rf_vga/tanh.spice"

[[bench]]
name = "p1db"
deck = "benches/rf_vga/p1db.sp"
post = "python3 benches/rf_vga/compression.py"
