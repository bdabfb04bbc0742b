# the schematic's operating points with no nodeset at the nine corners (design review V1)
include = "signoff/rf_vga.limits.toml"
name = "rf_vga_startup"

[[cell]]
name = "rf_vga"
layout = ""
schematic = "build/xschem/rf_vga.spice"

[[bench]]
name = "startup"
deck = "tests/cases/rf_vga/startup.sp"
