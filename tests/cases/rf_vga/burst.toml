include = "signoff/rf_vga.limits.toml"
name = "rf_vga_burst"

[[cell]]
name = "rf_vga"
layout = ""
schematic = "tests/cases/rf_vga/burst.spice"

[[bench]]
name = "enable"
deck = "benches/rf_vga/enable.sp"
post = "python3 benches/rf_vga/envelope.py"
