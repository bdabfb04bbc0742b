# cells of signoff/edge_sizes.toml, drawn by `make edge-sizes`
#
# The first cases are the faults that the random draw of legal sizes at review found
# (seeds 20261221 and 4471). A length or width at an odd multiple of 5 nm is now refused,
# so each such case is kept twice: as a [[refused]] entry with its message, and as a cell
# at the nearest sizes that draw exactly.

# guard rings of the draw, every one with a side at an odd multiple of 5 nm

[[cell]]
name = "ring_p_8p025x2p925_r3"
family = "guard_ring"
params = {kind = "p", inner_width = 8.025, inner_height = 2.925, rows = 3}

[[cell]]
name = "ring_n_2p29x3p015_r1"
family = "guard_ring"
params = {kind = "n", inner_width = 2.29, inner_height = 3.015, rows = 1}

[[cell]]
name = "ring_n_2p29x16p475_r3"
family = "guard_ring"
params = {kind = "n", inner_width = 2.29, inner_height = 16.475, rows = 3}

[[cell]]
name = "ring_p_5p845x9p085_r3"
family = "guard_ring"
params = {kind = "p", inner_width = 5.845, inner_height = 9.085, rows = 3}

[[cell]]
name = "ring_p_1p98x2p925_r3"
family = "guard_ring"
params = {kind = "p", inner_width = 1.98, inner_height = 2.925, rows = 3}

[[cell]]
name = "ring_p_29p53x3p865_r2"
family = "guard_ring"
params = {kind = "p", inner_width = 29.53, inner_height = 3.865, rows = 2}

[[cell]]
name = "ring_n_2p29x9p465_r3"
family = "guard_ring"
params = {kind = "n", inner_width = 2.29, inner_height = 9.465, rows = 3}

[[cell]]
name = "ring_p_23p785x2p93_r3"
family = "guard_ring"
params = {kind = "p", inner_width = 23.785, inner_height = 2.93, rows = 3}

# more rings with both sides at odd multiples of 5 nm

[[cell]]
name = "ring_p_4p005x4p015_r1"
family = "guard_ring"
params = {kind = "p", inner_width = 4.005, inner_height = 4.015, rows = 1}

[[cell]]
name = "ring_n_12p345x8p015_r2"
family = "guard_ring"
params = {kind = "n", inner_width = 12.345, inner_height = 8.015, rows = 2}

# the MIM array of the draw: capacitor 2 lies in the middle row only, with units under 2.3 um

[[cell]]
name = "mim_w4p17_l2p01_n4_3_2"
family = "mim"
params = {w = 4.17, l = 2.01, counts = [4, 3, 2]}

[[cell]]
name = "mim_w3p01_l2p55_n3_5"
family = "mim"
params = {w = 3.01, l = 2.55, counts = [3, 5]}

# the draw's pair and mirrors at the nearest sizes that draw exactly

[[cell]]
name = "pair_w2_l0p16_nf4"
family = "pair"
params = {w = 2.0, l = 0.16, nf = 4}

[[cell]]
name = "mirror_w5p94_l0p16_lvt"
family = "mirror"
params = {w = 5.94, l = 0.16, diode = 4, ratios = [1, 0.5], device = "nfet_01v8_lvt"}

[[cell]]
name = "mirror_w1p97_l0p16_switch"
family = "mirror"
params = {w = 1.97, l = 0.16, diode = 4, ratios = [1.25, 0.5], device = "nfet_01v8", switch = {w = 2.32, l = 0.43, nf = 3}}

# sizes of every family at odd multiples of 10 nm

[[cell]]
name = "pair_split_w2p01_l0p17_nf8"
family = "pair"
params = {w = 2.01, l = 0.17, nf = 8, split = true}

[[cell]]
name = "mirror_w2p03_l0p57_single"
family = "mirror"
params = {w = 2.03, l = 0.57, diode = 1, ratios = [4], device = "nfet_01v8"}

[[cell]]
name = "resistors_xhigh_0p69_l1p23_series"
family = "resistors"
params = {kind = "res_xhigh_po_0p69", l = 1.23, segments = 2, join = "series"}

[[cell]]
name = "resistors_high_1p41_l2p07_parallel"
family = "resistors"
params = {kind = "res_high_po_1p41", l = 2.07, segments = 4, join = "parallel"}

[[cell]]
name = "ladder_l0p37_w0p43_0p51_0p67"
family = "ladder"
params = {w = [0.43, 0.51, 0.67], l = 0.37, nf = [1, 1, 3]}

# faults of the draw at the review of the repair (seeds 7 and 2027) and of its probes

[[cell]]
name = "mirror_w2_l2p86_lvt"
family = "mirror"
params = {w = 2.0, l = 2.86, diode = 2, ratios = [1, 1], device = "nfet_01v8_lvt"}

[[cell]]
name = "mirror_w1p96_l3p39_switch"
family = "mirror"
params = {w = 1.96, l = 3.39, diode = 4, ratios = [0.25, 0.5], device = "nfet_01v8", switch = {w = 2.44, l = 5.08, nf = 4}}

[[cell]]
name = "mirror_w1p98_l0p15_switch_w0p99"
family = "mirror"
params = {w = 1.98, l = 0.15, diode = 2, ratios = [1, 1], device = "nfet_01v8", switch = {w = 0.99, l = 0.15, nf = 2}}

[[cell]]
name = "ring_p_4x4_r5"
family = "guard_ring"
params = {kind = "p", inner_width = 4.0, inner_height = 4.0, rows = 5}

[[cell]]
name = "ring_n_4x4_r6"
family = "guard_ring"
params = {kind = "n", inner_width = 4.0, inner_height = 4.0, rows = 6}

[[cell]]
name = "ring_p_1p985x2p925_r7"
family = "guard_ring"
params = {kind = "p", inner_width = 1.985, inner_height = 2.925, rows = 7}

# the largest rings that keep the test device within the latch-up reach

[[cell]]
name = "ring_p_29p7x29p7_r1"
family = "guard_ring"
params = {kind = "p", inner_width = 29.7, inner_height = 29.7, rows = 1}

[[cell]]
name = "ring_n_29p7x40_r1"
family = "guard_ring"
params = {kind = "n", inner_width = 29.7, inner_height = 40.0, rows = 1}

# mirrors with an nfet_01v8 replica switch: the bias mirror and stage 1's sink mirror at the
# amplifier's sizes, and two outputs at odd multiples of 10 nm with the narrowest switch

[[cell]]
name = "mirror_w2_l0p5_replica_single"
family = "mirror"
params = {w = 2.0, l = 0.5, diode = 1, ratios = [4], device = "nfet_01v8", switch = {w = 1.0, l = 8.0, nf = 1, device = "nfet_01v8"}}

[[cell]]
name = "mirror_w2_l0p5_replica_u1_32"
family = "mirror"
params = {w = 2.0, l = 0.5, diode = 1, ratios = [32, 32], device = "nfet_01v8", switch = {w = 1.0, l = 8.0, nf = 1, device = "nfet_01v8"}}

[[cell]]
name = "mirror_w2p03_l0p57_replica"
family = "mirror"
params = {w = 2.03, l = 0.57, diode = 2, ratios = [1, 0.5], device = "nfet_01v8", switch = {w = 0.98, l = 7.99, nf = 2, device = "nfet_01v8"}}

# MIM arrays of one capacitor: the split-tail capacitors of stages 2 to 5 and of stage 1, an odd
# count of a unit under 2.3 um that leaves a spare in the grid, and one smallest unit

[[cell]]
name = "mim_w10_l10_n6"
family = "mim"
params = {w = 10.0, l = 10.0, counts = [6]}

[[cell]]
name = "mim_w10_l10_n24"
family = "mim"
params = {w = 10.0, l = 10.0, counts = [24]}

[[cell]]
name = "mim_w4p17_l2p01_n5"
family = "mim"
params = {w = 4.17, l = 2.01, counts = [5]}

[[cell]]
name = "mim_w2_l2_n1"
family = "mim"
params = {w = 2.0, l = 2.0, counts = [1]}

# refused: rings whose test device lies beyond the latch-up reach

[[refused]]
family = "guard_ring"
params = {kind = "p", inner_width = 29.705, inner_height = 29.705, rows = 1}
message = "one side must be at most 29.7 um"

[[refused]]
family = "guard_ring"
params = {kind = "n", inner_width = 40.0, inner_height = 29.705, rows = 2}
message = "one side must be at most 29.7 um"

# refused: sizes at odd multiples of 5 nm, which Magic's generators draw 5 nm larger

[[refused]]
family = "pair"
params = {w = 2.0, l = 0.155, nf = 4}
message = "l = 0.155 um is not a multiple of 10 nm"

[[refused]]
family = "mirror"
params = {w = 5.935, l = 0.155, diode = 4, ratios = [1, 0.5], device = "nfet_01v8_lvt"}
message = "w = 5.935 um is not a multiple of 10 nm"

[[refused]]
family = "mirror"
params = {w = 1.97, l = 0.155, diode = 4, ratios = [1.25, 0.5], device = "nfet_01v8", switch = {w = 2.32, l = 0.425, nf = 3}}
message = "l = 0.155 um is not a multiple of 10 nm"

[[refused]]
family = "mirror"
params = {w = 1.97, l = 0.16, diode = 4, ratios = [1.25, 0.5], device = "nfet_01v8", switch = {w = 2.32, l = 0.425, nf = 3}}
message = "l = 0.425 um is not a multiple of 10 nm"

[[refused]]
family = "pair"
params = {w = 2.005, l = 0.16, nf = 4, split = true}
message = "w = 2.005 um is not a multiple of 10 nm"

[[refused]]
family = "mim"
params = {w = 4.175, l = 2.01, counts = [4, 3, 2]}
message = "w = 4.175 um is not a multiple of 10 nm"

[[refused]]
family = "mim"
params = {w = 4.17, l = 2.015, counts = [4, 3, 2]}
message = "l = 2.015 um is not a multiple of 10 nm"

[[refused]]
family = "mim"
params = {w = 10.005, l = 10.0, counts = [6]}
message = "w = 10.005 um is not a multiple of 10 nm"

[[refused]]
family = "mirror"
params = {w = 2.0, l = 0.5, diode = 1, ratios = [4], device = "nfet_01v8", switch = {w = 1.0, l = 7.995, nf = 1, device = "nfet_01v8"}}
message = "l = 7.995 um is not a multiple of 10 nm"

[[refused]]
family = "resistors"
params = {kind = "res_xhigh_po_0p69", l = 1.235, segments = 2, join = "series"}
message = "l = 1.235 um is not a multiple of 10 nm"

[[refused]]
family = "ladder"
params = {w = [0.43, 0.515, 0.67], l = 0.37, nf = [1, 1, 3]}
message = "w = 0.515 um is not a multiple of 10 nm"
