# alnrfcells

alnrfcells is a library of SKY130 layout primitives for low-power RF front ends, and the home of rf_vga, a 315 MHz low-noise variable-gain amplifier for OOK wake-up receivers that is to be assembled only from these primitives and signed off after extraction. Every device is drawn by Magic's sky130 generators, the primitives are placed and routed with klayout.db, each has an xschem schematic for LVS, and each family is characterised by an ngspice testbench on its extracted netlist at nine corners.

## Primitives

The reference manual *alnrfcells primitives*, in doc/, gives each primitive's parameters, the limits that it refuses, its ports and sizes, a picture of every layout and the characterisation figures of a named signoff run.

| cell | what it is | ports |
| --- | --- | --- |
| pair_s, pair_m, pair_l | interdigitated nfet_01v8_lvt pair, common source, ABBA order, a one-finger dummy on its own diffusion at each end, in a substrate ring | D1 D2 G1 G2 S VSS |
| pair_split_s, pair_split_m, pair_split_l | the same pair with split sources: a diffusion break and a dummy wherever an A unit meets a B unit | D1 D2 G1 G2 S1 S2 VSS |
| mirror_s, mirror_m, mirror_l | nfet current mirror: a diode and outputs of whole-unit ratios interleaved in one diffusion about a common centroid, one dummy at each end, in a substrate ring; mirror_m adds an always-on replica switch from IN to the diode's drain | IN OUT1 OUT2 VSS (s), IN OUT1 OUT2 VDD VSS (m), IN OUT1 VSS (l) |
| resistors_s, resistors_m, resistors_l | segmented resistor array: two halves of equal poly resistor segments in ABBA order, joined in series or in parallel by metal, one dummy segment at each end, in a substrate ring | A1 A2 B1 B2 VSS |
| mim_s, mim_m, mim_l | cap_mim_m3_1 units in a common-centroid grid, split into two or more capacitors (at most two in a row of the grid), in a ring of dummy units whose plates are tied to VSS, in a substrate ring | T1 B1 T2 B2 (T3 B3) VSS |
| ladder_s, ladder_m, ladder_l | switched-PMOS ladder: three pfet_01v8_lvt segments of increasing width in parallel from A to B, each on its own gate, in one n-well inside an n-tap ring on VDD | A B G1 G2 G3 VDD |
| ring_p_s, ring_p_m, ring_p_l | substrate guard ring, a p-tap ring on VSS, around an nfet_01v8_lvt test device | D G S VSS |
| ring_n_s, ring_n_m, ring_n_l | n-well guard ring, an n-tap ring on VDD in an n-well, around a pfet_01v8_lvt test device | D G S VDD |

Each primitive is a Python function (for example `alnrfcells.mirror.mirror`) that takes its sizes in micrometres, refuses a size that the kit or the drawing cannot take before anything is drawn, and returns the layout cell with its ports labelled on metal and the port order of its SPICE subcircuit. Device cells are written once per build to build/devices/, named by their parameters. Every size of a drawn device (a finger's width and length, a resistor segment, a MIM unit) must be a multiple of 10 nm, because Magic's generators draw a device centred on its origin and an odd multiple of 5 nm comes out 5 nm larger than asked. Other sizes, such as a guard ring's inner box, take the 5 nm grid. The sized cells are listed in `alnrfcells.cells.SIZES`, and each has a wrapper symbol in xschem/primitives.

Every family is characterised on its extracted netlists at nine corners by its testbench in benches/. The worst figures of the signoff run of the primitives configuration in .ci/run on a clean clone of commit ada3815 (2026-12-21), whose verdict was SIGNOFF PASS, are:

| row | testbench | limit | worst | corner |
| --- | --- | --- | --- | --- |
| pair_offset | pair.sp | 100 uV | 26.3 uV | fs_cold |
| mirror_ratio | mirror.sp | 1 % | 0.143 % | ff_cold |
| resistor_match | resistors.sp | 0.5 % | 0.091 % | sf_cold |
| mim_ratio | mim.sp | 1 % | 0.016 % | ss_hot |
| ladder_step | ladder.sp | at least 10 % | 35.09 % | ff_cold |

The same run's 40 mismatch samples at tt give an offset sigma of 7.45, 3.23 and 2.93 mV for pair_s, pair_m and pair_l (5.86, 3.34 and 2.41 mV for the split pairs) and a ratio-error sigma of 6.97, 2.89 and 1.39 % for mirror_s, mirror_m and mirror_l. These were worked out from that run's sample logs, because its specification had one sigma row for all the cells of a testbench. signoff now works out the sigma of each cell itself, in a stretch row of the specification for each cell (offset_sigma_pair_s, ratio_sigma_mirror_s and so on), for which the pair and mirror testbenches print each cell's signed figure under its own name (offset_signed_uv_pair_s, ratio_error_signed_pct_mirror_s). The signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82 (2026-12-21), after the repairs of the edge sizes moved the tracks of pair_s, pair_m, pair_l and mirror_l onto the grid, also ended SIGNOFF PASS and gave the same worst figures to the digits above, and its nine sigma rows gave the same sigmas. The manual's figure tables are from that run.

### Pair

| size | finger width | fingers a device | length |
| --- | --- | --- | --- |
| s | 2 um | 4 | 0.15 um |
| m | 4 um | 8 | 0.15 um |
| l | 4 um | 16 | 0.15 um |

### Mirror

| size | device | finger width | length | diode units | outputs | replica switch |
| --- | --- | --- | --- | --- | --- | --- |
| s | nfet_01v8_lvt | 2 um | 0.5 um | 2 | 2 of ratio 1 | none |
| m | nfet_01v8 | 2 um | 1 um | 2 | 2 of ratio 2 | nfet_01v8_lvt, 2 fingers of 2 um, 0.15 um |
| l | nfet_01v8 | 2 um | 2 um | 1 | 1 of ratio 8 | none |

A mirror unit is two fingers around one drain strip, and the units are ordered as a palindrome, so every device has its centroid at the middle of the row. The sources leave through a met3 plate over the row whose VSS pin is at the plate's centre, and the level above must join VSS there to keep the source resistance of the diode and of every output alike. The gates and the diode's drain meet at the IN spine on the left, and the outputs are pinned at the right. With the replica switch, the gate line is tied to IN above the switch, so the diode's drain sits one switch drop below its gate, as a tail sink's drain sits one switch drop below its pair's source. The testbench holds every output, through a matching switch, at the voltage of IN.

The family's schematics hold five combinations: nfet_01v8_lvt with two outputs, nfet_01v8 with one output and nfet_01v8 with two outputs and an nfet_01v8_lvt replica switch, as the sized cells use, and nfet_01v8 with an nfet_01v8 replica switch and two outputs or one (mirror_replica.sch and mirror_replica_single.sch), as the amplifier's stage sinks and the VB1 replica's sink use. Any other mirror is drawn but has no schematic for LVS.

### Resistor array

| size | resistor type | join | segments a half | segment length | a half at tt |
| --- | --- | --- | --- | --- | --- |
| s | res_xhigh_po_0p35 | series | 2 | 0.71 um | 10.0 kohm |
| m | res_xhigh_po_0p35 | parallel | 4 | 7.1 um | 13.0 kohm |
| l | res_high_po_2p85 | parallel | 4 | 3.66 um | 140 ohm |

The array's half A runs from A1 to A2 and half B from B1 to B2. The dummy segments, the resistor bodies and the ring are on VSS. In the parallel join both halves' tracks have the same length and width, and the ports sit at the middle of the row on metal3. In the series join each half is a chain whose links lie alternately below and above the row, with both of its ports above.

resistors_m is a stage load of the amplifier (10 to 13 kohm a side). resistors_l is the input shunt RSH from RFIN to VSS: A1 and B1 join at RFIN, A2 and B2 at VSS, and the two halves in parallel give 70 ohm. resistors_s is a series load of 10 kohm a side. The resistances are from the schematic netlist in `signoff sim signoff/primitives.toml resistors --corner tt --schematic`. The extracted netlist of resistors_l reads 143 ohm a half at tt in `signoff sim signoff/primitives.toml resistors --corner tt`, because Magic's extraction adds about 5.5 ohm at each end of every segment for its poly contacts, local interconnect and metal1 pad. The res corner of the specification reaches both resistor types. In the signoff run named above the table of worst figures, resistors_m's halves read 11.09 kohm at the corners with res low and 14.99 kohm at those with res high, 15 % either side of tt and alike at -40 and 85 C, because ngspice gives the kit's res_xhigh_po body no temperature coefficient. resistors_l's halves, of res_high_po, span 120.4 ohm (res low, -40 C) to 166.4 ohm (res high, 85 C).

The fixed-width types start at 0.51 um, because at exactly the kit's minimum of 0.5 um Magic's P+poly.1a check finds a 10 nm sliver in the segment read back from GDS.

The schematic draws each half with the kit's scalable res_xhigh_po or res_high_po symbol and its width, not the fixed-width symbol. ngspice 45 multiplies a nested subcircuit by m only where some line instantiates that subcircuit with m itself, and the kit's fixed-width subcircuits pass mult, not m, to the scalable model, so m=4 on a fixed-width symbol simulates as one segment.

### MIM array

| size | MIM unit | units a capacitor | active grid | units with dummies | capacitors at tt |
| --- | --- | --- | --- | --- | --- |
| s | 5 x 5 um | 2, 2 | 2 x 2 | 16 | 106 fF, 106 fF |
| m | 10 x 10 um | 4, 8 | 3 x 4 | 30 | 0.82 pF, 1.65 pF |
| l | 11 x 11 um | 16, 8, 4 | 4 x 7 | 54 | 3.98 pF, 1.99 pF, 0.99 pF |

The MIM capacitances are the kit's model at tt, 2 fF/um2 over the unit grown by 0.15 um on each axis. mim_l holds a 4 pF capacitor, the size of the first stage's split-tail capacitor or input coupling capacitor, beside 2 pF and 1 pF ones for the later stages' split tails. Each capacitor's top plate (Tk) is its port on met5 at the left side of the array and its bottom plate (Bk) is on met3 at the right, with VSS beside the bottom plates. A substrate ring encloses the array and is joined to the VSS spine by a met3 strap and a via stack on the ring's right side, so the ring has no port of its own.

An array may also hold a single capacitor, with the ports T1 B1 VSS and the schematic mim1.sch, as the split-tail capacitor of each stage does. The family's schematics hold one, two and three capacitors, and an array of more is drawn but has no schematic for LVS.

### Guard rings

| size | inner box | licon rows | band width |
| --- | --- | --- | --- |
| s | 4 x 4 um | 1 | 0.29 um |
| m | 12 x 8 um | 1 | 0.29 um |
| l | 30 x 16 um | 2 | 0.63 um |

A guard ring is one band of tap, li1 and met1 whose tap has its inner edge on the inner box, with rows of licon and mcon along every side. The p ring is a p-tap under psdm on VSS. The n ring is an n-tap under nsdm on VDD, with an n-well over the ring and everything inside it. Every primitive draws the same ring around its contents with `alnrfcells.rings.ring_around`, and `alnrfcells.guard.guard_ring` draws it as a cell of its own around an inner box from (0, 0) to the given size.

LVS needs a device to match, so each ring cell holds a test device at the centre of its inner box, whose body is the ring's net. The p ring holds an nfet_01v8_lvt of 1 um by 0.15 um and the n ring a pfet_01v8_lvt of 1 um by 0.35 um (width by length). The device's gate pads are extended by 0.17 um of metal1 to meet met1.6, the minimum metal1 area.

| port | where |
| --- | --- |
| D, S | the test device's drain and source strips, metal1 |
| G | the test device's upper gate pad, metal1 |
| VSS (p), VDD (n) | the ring's bottom side, at its middle, metal1 |

The inner box must hold the test device with 0.5 um to spare on each side, so it is at least 1.98 x 2.92 um for the p ring and 2.29 x 3.01 um for the n ring. Sizes are on the 5 nm grid, and a band of n licon rows is 0.29 + 0.34 (n - 1) um wide. Magic's latch-up rules (LU.2, LU.3) count a diffusion as tapped only within 14.915 um of a tap contact, so `ring_around` refuses contents with diffusion more than 14.85 um inside the ring in both x and y, and a ring cell whose inner sides are both over 29.7 um is refused.

#### Ring check

`make rings` runs the guard-ring check, `python3 -m alnrfcells.ringcheck --built build/gds`, on the GDS of every sized cell, and a cell whose GDS is missing fails. Given files are checked with `python3 -m alnrfcells.ringcheck GDS...`. The check flattens the top cell and takes as a ring every tap polygon whose bounding box overlaps a device (diffusion, poly or MIM top plate), so each piece of a ring that is cut in two is still judged. A ring's kind is read from the layout: an n-tap under nsdm inside n-well, or a p-tap under psdm outside it. A ring passes when:

- the tap, and the li1 and met1 that touch it, each close a loop within the ring's band around the devices it encloses, where the band runs from the tap's outer edge to its first inner edge on each side, so a plate inside the ring cannot bridge a gap;
- every side has a licon at least every 1 um;
- the tap's net, traced through licon, li1, mcon, the metals and vias, carries exactly one label, VSS for a p ring and VDD for an n ring;
- the li1 and met1 over the ring are on the tap's net.

Labels count on the drawing, pin and label purposes of li1 and metal1 to metal5. In the tracing, a gate splits its diffusion, a resistor body (poly under 66/13) does not conduct, and via3 over capm lands on the MIM top plate and not on met3. Every device of the cell must also lie inside some ring. A ring must be rectangular, because its band is taken between the tap's bounding box and its first inner edge on each side, and a ring of another outline is reported open. The command prints one line for each ring that passes, a line for each problem found, and a last line with the count of layouts that pass. It exits 1 if any layout fails.

| message | meaning |
| --- | --- |
| LAYER is open at (x, y) um | the loop on tap, li or met1 is broken; on a ring in one piece the place lies inside the gap |
| LAYER is missing from the ring | no shape of that layer touches the ring's tap |
| licon leaves L um of the SIDE side without a contact, centred at (x, y) um | a stretch of the side is longer than 1 um without licon |
| licon is missing from the SIDE side | that side has no licon on its tap |
| is not tied: its net carries no label, NET expected | the ring's net reaches no label |
| is tied to LABELS, NET expected | the ring's net carries another label, or more than one |
| LAYER over the ring at (x, y) um is not joined to the tap | a piece of li1 or met1 on the ring is on another net |
| kind cannot be read | the tap is under neither implant and well that make a ring |
| device at (x, y) um lies in no guard ring | a device outside every ring |
| no such file, is empty (0 bytes), is not a GDS file, cannot be read as GDS, holds N top cells, holds no shapes, has no tap, no tap ring encloses a device | the layout cannot be judged, which fails |

Each line of a ring names the file and the ring by its kind and outer box (um). The fault ring_segment_removed drops the top band of pair_m's ring in a copy of the project, and the check must report that the tap is open there.

### Switched-PMOS ladder

| size | length | G1 segment | G2 segment | G3 segment |
| --- | --- | --- | --- | --- |
| s | 1 um | 1 finger of 0.42 um | 1 finger of 0.6 um | 1 finger of 0.84 um |
| m | 0.5 um | 1 finger of 0.42 um | 1 finger of 0.45 um | 1 finger of 0.48 um |
| l | 0.35 um | 1 finger of 0.6 um | 3 fingers of 0.6 um | 5 fingers of 0.6 um |

| port | connects |
| --- | --- |
| A, B | both ends of every segment, the two outputs of a stage |
| G1 | gate of the narrowest segment, driven by GAIN[2] |
| G2 | gate of the middle segment, driven by GAIN[1] |
| G3 | gate of the widest segment, driven by GAIN[0] |
| VDD | the n-tap ring, and through it the n-well that holds all three segments |

A segment conducts while its gate is low. The ladder sits across a stage's outputs, so its source and drain are at the output common mode and that level is the gate drive of a segment that is on. The Gain control section of the architecture numbers the segments by their GAIN bit, so its segment 2 is G1 here and its segment 0 is G3.

| GAIN[2:0] | segments on | ladder_s | ladder_m | ladder_l |
| --- | --- | --- | --- | --- |
| 111 | none | open | open | open |
| 011 | G1 | 101.5 kohm | 51.05 kohm | 23.36 kohm |
| 001 | G1, G2 | 43.48 kohm | 24.68 kohm | 5.99 kohm |
| 000 | G1, G2, G3 | 24.42 kohm | 15.93 kohm | 2.68 kohm |

The resistances are those of the extracted netlists at tt with the common mode at 0.9 V, read by benches/ladder.sp in the signoff run of commit ada3815 named above. The testbench holds A at 5 mV above and B at 5 mV below the common mode and takes the mean of the currents at A and B, so the leakage of the n-well junctions cancels. It prints step_min_pct, the smallest of the three drops 100 (R_k - R_k+1) / R_k from 111 to 011, 011 to 001 and 001 to 000. The same run reads 35.09 % for ladder_m at ff_cold as the worst of 27 values (ladder_step, at least 10 %). Over the nine corners the least step of ladder_s lies between 42.8 and 46.5 %, of ladder_m between 35.1 and 35.9 % and of ladder_l between 55.1 and 55.4 %.

ladder_m is the ladder of stages 2 to 5. A ladder of resistance R across the outputs loads each side with R/2, so it lowers a stage's gain to 1/(1 + 2 R_L / R) of its gain with the ladder open. The architecture's span of 35 to 40 dB at tt over five stages is 7 to 8 dB a stage, and with loads of 10 to 13 kohm a side this needs 1.3 to 1.6 R_L, about 13 to 21 kohm, at code 000. ladder_m gives 7.1 to 8.4 dB a stage over that range of loads (38.8 dB over five stages at 11.5 kohm), in steps of 3.2, 2.5 and 2.0 dB at 11.5 kohm. Because no segment can be narrower than the kit's 0.42 um, a shorter length cannot reach this resistance with three widths that increase (ladder_l's single finger of 0.6 by 0.35 um reads 23.36 kohm, so three segments of 0.42 um at that length would give about 11 kohm), so ladder_m has 0.5 um and widths 30 nm apart. ladder_s covers the tens-of-kilohm end and ladder_l the few-kilohm end, such as a first stage with loads near 4 kohm.

The on-resistance moves with the corner more than the Gain control section assumes. At ss_cold with the common mode at 0.84 V (`signoff sim signoff/primitives.toml ladder --corner ss_cold --at cm=0.84`), ladder_m reads 46.74 kohm at code 000, 2.93 times its value at tt, where the architecture counts 2.3 times. That ratio holds only for the shortest segments, and ladder_l at 0.35 um reads 2.13 times in the same run. With the loads at 13.2 kohm (res high), ladder_m then gives 3.9 dB a stage, 19.5 dB over five stages, which is below both the 20 dB of the span row and the 23 dB that the Gain control section keeps at ss_cold. At sf_cold with the common mode at 0.95 V (`--corner sf_cold --at cm=0.95`) it reads 1.73 times its tt value, where the architecture counts 1.4 times. The sizing study has to size the ladders with these ratios.

Each segment is drawn by Magic's generator with guard 0, and the segments are placed in one row with G1 on the left. Every strip of A rises to a met2 trunk above the row and every strip of B falls to a trunk below it, and every finger's gate reaches a met2 track of its own segment above the A trunk and another below the B trunk. A and B therefore have the same diffusion, stubs and trunk under a half turn of each segment, and a segment must have an odd number of fingers so that A and B take the same number of strips. The pins of A and B are at the middle of their trunks and each gate's pin is on its upper track.

### Edge sizes

signoff/edge_sizes.toml signs off cells at the edges of the primitives' legal sizes, so that a size the amplifier's layouts call for is not the first of its kind to reach DRC and LVS. Its cells and their parameters are the fixed list tests/cases/edge_sizes.toml:

| cells | what they hold |
| --- | --- |
| ring_p_..., ring_n_... | ten guard rings whose sides are odd multiples of 5 nm, eight of them the rings of the random draw of legal sizes at review (seeds 20261221 and 4471) that broke licon.2 and ct.2 |
| mim_w4p17_l2p01_n4_3_2 | the MIM array of that draw, whose capacitor 2 lies in one row and lost its bottom-plate pin |
| pair_w2_l0p16_nf4, mirror_w5p94_l0p16_lvt, mirror_w1p97_l0p16_switch | the draw's pair and mirrors at the nearest sizes that Magic draws exactly |
| one or two cells of every other family | sizes at odd multiples of 10 nm |
| mirror_w2_l2p86_lvt, mirror_w1p96_l3p39_switch, mirror_w1p98_l0p15_switch_w0p99 | mirrors whose dummy plates are over 3 um wide, and a 0.99 um replica switch, from the review of the repair (seeds 7 and 2027) |
| ring_p_4x4_r5, ring_n_4x4_r6, ring_p_1p985x2p925_r7 | rings of five to seven licon rows, from the same review |
| ring_p_29p7x29p7_r1, ring_n_29p7x40_r1 | the largest rings that keep their test device within the latch-up reach |
| mirror_w2_l0p5_replica_single, mirror_w2_l0p5_replica_u1_32, mirror_w2p03_l0p57_replica | mirrors with an nfet_01v8 replica switch: the VB1 replica's sink (one diode unit to four) and stage 1's sink mirror at the amplifier's sizes, with a switch of 1 / 8 um, and two outputs at odd multiples of 10 nm with a switch of two 0.98 / 7.99 um fingers, the narrowest width |
| mim_w10_l10_n6, mim_w10_l10_n24, mim_w4p17_l2p01_n5, mim_w2_l2_n1 | MIM arrays of one capacitor: the split-tail capacitors of stages 2 to 5 and of stage 1, an odd count of a non-square unit under 2.3 um, and one unit of the smallest size |

The list also holds, as refused entries, the draw's sizes at odd multiples of 5 nm and rings just past the latch-up reach, each with the message that refuses it, and tests/test_edge_sizes.py holds every one refused before Magic starts. Design review, sections Findings of the random draw of legal sizes and Findings of the review of the repair, gives the faults and their repairs.

`make edge-sizes`, part of `make views`, draws the cells into build/edge_sizes/gds with `python3 -m alnrfcells --cases tests/cases/edge_sizes.toml`. `python3 -m alnrfcells.wrappers` then writes a wrapper symbol for each cell from its family's schematic, in the form of the sized cells' wrappers, and a schematic that places them all, which xschem netlists into build/edge_sizes/edge_sizes.spice for LVS. The wrapper script fails on a cell that no family schematic can express: a mirror of another device, replica switch or number of outputs than the five mirror schematics hold, a series array of more than two segments a half, a res_generic_po array, or a MIM array of more than three capacitors. These are listed misses in tests/test_wrappers.py.

The configuration's testbenches, in benches/edge_sizes, measure the edge cells as the primitives' testbenches measure theirs, and signoff/edge_sizes.limits.toml holds them to the binding rows of the primitives' specification at the same limits, at the same nine corners. The rings have no testbench and are judged by DRC and LVS alone. An array of one capacitor has no ratio, so the MIM testbench only holds its capacitance to half to twice its drawn value, which finds an open or shorted plate. `signoff run signoff/edge_sizes.toml` after `make views` on commit 25615bc (2026-12-21) ended SIGNOFF PASS, with all 28 cells clean in DRC, LVS and extraction, and these worst figures:

| row | limit | worst | cell | corner |
| --- | --- | --- | --- | --- |
| pair_offset | 100 uV | 7.58 uV | pair_w2_l0p16_nf4 | ss_cold |
| mirror_ratio | 1 % | 0.191 % | mirror_w2p03_l0p57_single | ff_cold |
| resistor_match | 0.5 % | 0.034 % | resistors_high_1p41_l2p07_parallel | sf_cold |
| mim_ratio | 1 % | 0.285 % | mim_w4p17_l2p01_n4_3_2 | ss_hot |
| ladder_step | at least 10 % | 54.10 % | ladder_l0p37_w0p43_0p51_0p67 | ff_cold |

`signoff run signoff/edge_sizes.toml` after `make edge-sizes` on commit 415cac5, which added the mirrors with an nfet_01v8 replica switch and the MIM arrays of one capacitor, also ended SIGNOFF PASS, with all 35 cells clean in DRC, LVS and extraction and the same worst figures as above. The worst ratio errors of the three mirrors with an nfet_01v8 replica switch were 0.032 % (mirror_w2_l0p5_replica_single, fs_cold), 0.072 % (mirror_w2_l0p5_replica_u1_32, fs_cold) and 0.049 % (mirror_w2p03_l0p57_replica, ff_cold). The one-capacitor arrays read 1.30 pF (mim_w10_l10_n6) and 5.20 pF (mim_w10_l10_n24) at tt, 12 % lower and 13 % higher at the cap corners.

## Sizing

### gm/ID table

The amplifier is sized from a gm/ID table of its three devices, swept by ngspice on the kit's combined models (sky130.lib.spice). `make gmid`, part of `make` and `make test` ahead of pytest, runs `python3 benches/gmid/sweep.py --out build/gmid --jobs 2` and writes build/gmid/table.csv, one row for each device, length, corner, temperature, body bias and VGS. Each corner is one ngspice run with one thread in build/gmid/run/CORNER, and the sweep fails when a run exits with an error, prints a line it does not expect, or leaves a point unprinted.

| device | width | lengths |
| --- | --- | --- |
| nfet_01v8_lvt | 4 um (a pair finger) | 0.15, 0.25, 0.35, 0.5, 1 um |
| nfet_01v8 | 2 um (a mirror finger) | 0.15, 0.35, 0.5, 1, 2 um |
| pfet_01v8_lvt | 2 um | 0.35, 0.5, 1 um |

Every device is swept at the process corners tt, ss, ff, sf and fs, at -40, 27 and 85 C, with a reverse body bias of 0 and 0.2 V, and with VGS from 0 to 1.2 V in 10 mV steps at a VDS of 0.6 V. The voltages of the pfet are magnitudes. The drain and source areas and perimeters are those that the kit's symbols give one finger (0.29 W and 2 (W + 0.29) um), so the figures per width hold for the swept width, which falls in one model bin.

| column | unit | what it is |
| --- | --- | --- |
| id_w | A/um | drain current at the drain terminal over W |
| gm_id | 1/V | gm over that current |
| gm_gds | | intrinsic gain |
| ft | Hz | gm / (2 pi cgg) |
| cgg_w | F/um | gate capacitance over W, overlaps included |
| cgd_w | F/um | gate-drain capacitance over W, overlap included |
| cdb_w | F/um | drain-body capacitance over W, drain junction included |
| gamma | | drain current noise density at 315 MHz over 4kT gm, from .noise |

ngspice's operating-point values cgg, cgd and cdb of the kit's BSIM4 devices leave out the overlap and junction capacitances, so the sweep adds cgso, cgdo, cgbo and capbd to them. The tests hold ID/W, gm/ID, gm/gds and the three capacitances within 2 % of a separate ngspice run between grid points (gm and gds there by difference of the drain current, the capacitances from an ac run), and gamma within 0.5 dB of a separate .noise run of one device. gamma is the whole drain noise of the device (channel, flicker, body and series resistances), not the channel term alone.

`alnrfcells.gmid` reads the table. `Table.load(path)` refuses a missing or empty file, a missing column, a value that is not a finite number, a repeated point and a grid with holes, by raising `TableError`. `table.at(device, l, corner, temp, vbs, vgs=None, gm_id=None)` returns vgs, id_w, gm_id, gm_gds, ft, cgg_w, cgd_w, cdb_w and gamma at one point. The device, length, corner, temperature and body bias must be swept values, and nothing is extrapolated. Between grid points every quantity is interpolated linearly in VGS, except ID/W, which is interpolated in its logarithm because it is exponential in VGS below threshold. Below the VGS at which gm/ID peaks, drain leakage holds gm/ID down, so a given gm/ID is looked up on the branch above the peak, from weak to moderate inversion. `table.devices()`, `table.lengths(device)`, `table.corners()`, `table.temps()`, `table.vbs()` and `table.width(device, l)` list what was swept.

    python3 -m alnrfcells.gmid build/gmid/table.csv nfet_01v8_lvt 0.15 ff 85 --gm-id 15 [--vbs 0.2]

The run of `make gmid` on commit 8ad407c (2026-12-20, two corners at a time) wrote 47,190 rows (6.4 MB) in 107 core-seconds, 102 of them in ngspice, and 63 s. Most of that time is the five loads of the model library. In the same table nfet_01v8_lvt at 0.15 um peaks at a gm/ID of 25.3 /V at tt and 27 C and of 20.9 /V at ff and 85 C.

tests/fixtures/gmid/table.csv is a reduced table (two corners, two temperatures, four device lengths, 50 mV steps) that the reader's tests use. Its first line names the command that wrote it.

### Sizes and the schematic-level check

`make sizes` runs `python3 -m alnrfcells.sizing` on the gm/ID table and the node capacitance of the drawn stage cells, with plan resize32_18 (`SIZE_PLAN` in the Makefile), and writes xschem/rf_vga/sizes.spice, the one file of device sizes that the amplifier's schematic includes and its layout generator reads through `alnrfcells.sizing.primitives`, in each primitive's own parameters. The file is committed, its first line names the table, the capacitance file and the plan, and pytest holds it equal to a fresh one made from them. Plan resize32_18 gives stages 1 to 5 32, 18, 8, 8 and 10 sink units a half (106.7, 60, 26.7, 26.7 and 33.3 uA a stage), 270.0 uA in all with IBIAS and the VB1 replica, drops 0.25 V across every load, makes every pair 0.25 um and every ladder 0.35 um long, and draws stage 1's load in four segments a half. It keeps the split of the earlier plan, so that stage 2 adds less than a fifth of stage 1's output noise at tt. Plan resize30, a step of the resize with 12, 10, 10 and 12 units in stages 2 to 5, left stage 2 with 0.282 of that noise (`make sizing-check` on commit 78bd91b).

`make node-capacitance` extracts the five stage cells and writes the capacitance of every stage output at ff_hot to xschem/rf_vga/node_capacitance.toml, which is committed and from which the sizes were made. `make node-capacitance-check` fails unless the drawn cells give every figure within 10 % of those that the sizes were made for. The sizes took four passes of drawing, extraction and sizing, two for resize30 and two for resize32_18. The cells drawn at the committed sizes read 56.0 fF on stage 1's node (ground and twice the coupling) and 20.7 to 34.0 fF on those of stages 2 to 5, where the sizer used to assume 20 fF, and every figure lies within 0.3 % of the sizes file's (`make node-capacitance-check` on commit dbe1045).

`make sizing-check` runs the plain ngspice decks of benches/sizing on the sized stages with their mirrors and switches at every corner, each output loaded by its stage's measured capacitance, and pytest holds each budget of the sizing step. The sized design, the node capacitance and the resize, the budgets at their worst corners, the load-drift and mismatch studies and the noise bound of the input stage are in *Sizing of rf_vga*, in doc/, and the three attempts at the noise bound in doc/attempts.

| budget | limit | worst in `make sizing-check` on commit dbe1045 | corner |
| --- | --- | --- | --- |
| gain at code 111 | at least 31 dB | 34.28 dB | ff_hot |
| gain at code 111 with the hot load drift, least of the hot corners | at least 30.04 dB | 30.97 dB | ss_hot |
| span | at least 23 dB | 31.28 dB | ss_cold |
| span with the cold load drift | at least 23 dB | 25.91 dB | ss_cold |
| least step, nine corners | positive | 9.91 dB | ss_cold |
| sink VDS - VDSAT | positive | 0.162 V | ss_cold |
| sink current error | at most 2 % | 0.74 % | ss_cold |
| supply current, IBIAS included | at most 280 uA | 275.2 uA | tt |
| tail recovery after ENCLK to 3 % | under 30 ns | 30.68 ns, missed (design review W4) | sf_hot |
| S11, 300 to 330 MHz, every code | under -11 dB | -12.42 dB | fs_hot |

In the same run the check's noise deck reads 22.38 dB of noise figure at tt from .noise, with stage 2 adding 0.197 of stage 1's output noise, under the fifth that the architecture keeps, and 0.278 at ff_hot, over it (a strict expected failure of tests/test_sizecheck.py). On the schematic at these sizes, `signoff sim signoff/rf_vga.toml ac noise --schematic --corner tt --samples 0` reads a noise figure of 21.98 dB and 53.51 dB of gain at code 111 (commit 4485960). Forty mismatch samples with the hot drift (`make sizing-mismatch` on commit 4485960 with local changes, on the committed sizes) give a least gain of 28.93 dB at ss_hot, 2.04 dB under nominal, which is the whole of the 2.04 dB that the hot-drift row allows and 0.93 dB over the specification's 28 dB.

    make sizes                  # xschem/rf_vga/sizes.spice from build/gmid/table.csv and the node capacitance
    make sizing-check           # the schematic-level check, report in build/sizing
    make node-capacitance       # xschem/rf_vga/node_capacitance.toml from the extracted stage cells
    make node-capacitance-check # the drawn cells against the capacitance that the sizes were made for
    make noise-bound            # the noise-bound study of the input stage, not part of make test

## Amplifier schematic

rf_vga is drawn in xschem from the primitives' own schematics: the stage once, in xschem/rf_vga/stage.sch, and the block in xschem/rf_vga/rf_vga.sch, with the ports of the architecture (GAIN[2:0] as GAIN2, GAIN1 and GAIN0). `make netlists` writes the sized views from sizes.spice with `python3 -m alnrfcells.schematic` (a wrapper symbol of every primitive at its sizes, and stage1 to stage5) and netlists the block into build/xschem/rf_vga.spice. The committed copies in xschem/rf_vga/sized are refreshed by `make schematic-update`. The manual *Schematic of rf_vga*, in doc/, gives the stage, the input network and bias, the testbenches and the figures.

signoff/rf_vga.toml holds the amplifier to its specification on the schematic until the layout exists. Its testbenches are plain ngspice decks in benches/rf_vga (ac, s11, supply, noise, enable, enable_weak and p1db) with their post scripts, and tests/test_rf_vga_*.py hold each figure's arithmetic, its limits and its hand comparison. On the sizes of the resize from the extracted stage cells, the signoff run of commit c4d1898 ended SIGNOFF OPEN, with every row met on the schematic at the nine corners and over its samples except the noise figure, which is out of reach for this topology (24.44 dB at ss_hot against 9 dB), and every layout item open until the block's layout is drawn. The schematic has no wiring capacitance, which the stage cells measure (section Stage cells).

| row | limit | worst on the schematic | corner |
| --- | --- | --- | --- |
| gain_max | at least 28 dB | 44.92 dB | ss_hot |
| span | at least 20 dB | 41.47 dB | ss_cold |
| monotonic | at least 0.1 dB | 11.54 dB | ss_cold |
| s11 | at most -10 dB | -12.41 dB | fs_hot |
| idd_on_mc | at most 300 uA | 282.61 uA | tt, a sample |
| settle | at most 150 ns | 36.27 ns | sf_hot |
| dc_balance_mc | at most 50 mV | 26.22 mV | tt, a sample |

    make netlists            # the sized views and build/xschem/rf_vga.spice
    make schematic-update    # copies the sized views to xschem/rf_vga/sized

## Stage cells

Each of rf_vga's five stages is a layout cell, stage1 to stage5, drawn by `python3 -m alnrfcells.stage` from the primitives at the sizes of xschem/rf_vga/sizes.spice: the split pair, the load array, the ladder, the tail switches, the mirror and C_J, each in its own guard ring, with the routes between them. signoff/stages.toml signs them off with DRC on both decks, LVS against the sized stage schematics, rc extraction, LEF (committed in lef/) and the stage testbench, benches/stages/stage.sp, which chains the five extracted cells and prints each stage's gain at 315 MHz for every code at the nine corners. Its signoff run on commit dbe1045 ended `SIGNOFF PASS stages: 7 passed; not applicable: goals, faults`. The manual *Stage cells of rf_vga*, in doc/, gives the floorplan, the ports and the figures.

`python3 -m alnrfcells.nodecap` reads the extracted cells and writes each output node's capacitance, to ground and across, to xschem/rf_vga/node_capacitance.toml, which the sizer takes in place of the 20 fF a node it assumed before. The design was resized from it, and the check below holds the drawn cells to the sizes:

| stage | to ground, larger side | across | assumed before |
| --- | --- | --- | --- |
| 1 | 42.4 fF | 6.8 fF | 20 fF |
| 2 | 23.6 fF | 5.2 fF | 20 fF |
| 3 | 20.6 fF | 4.9 fF | 20 fF |
| 4 | 20.8 fF | 4.9 fF | 20 fF |
| 5 | 16.2 fF | 2.3 fF | 20 fF |

    make stages                  # build/stages/gds/stage1.gds to stage5.gds
    make stage-netlists          # Magic's rc netlists, and the copies with the supplies joined
    make node-capacitance        # xschem/rf_vga/node_capacitance.toml
    make node-capacitance-check  # fails unless the drawn cells give the sizes' capacitance within 10 %

## Set-up

The machine needs Magic, netgen, xschem, ngspice, KLayout and the sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`, which this project does not provide. Python 3.11 or newer, with its venv module, installs the rest.

Every Python step of the build runs in a virtual environment in build/venv. `make` creates it with `python3 -m venv --system-site-packages`, so a klayout module that the machine already has is reused, and installs the package and its test extras into it (klayout, pytest and docutils from PyPI where the machine lacks them). `PYTHON=/path/to/python3` on the make command line chooses the interpreter that the environment is made from. Where that interpreter has no venv module (Debian and Ubuntu ship it apart, as python3-venv), make stops with a message that names the package, and .ci/run installs it with apt. `make clean` removes the environment with the rest of build/.

    make          # builds every device, layout and netlist, then runs signoff on every configuration
    make test     # the same build, then pytest and signoff; .ci/run calls this
    make rings    # the guard-ring check on every sized cell's GDS
    make gmid     # the gm/ID table, build/gmid/table.csv
    make edge-sizes   # the cells of tests/cases/edge_sizes.toml and their schematic netlist, in build/edge_sizes

`make test` runs the guard-ring check of every sized cell's GDS, `make rings`, before pytest and signoff.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, the one list of open items, which CI prints.

## Views

Every sized cell, and each of the stage cells stage1 to stage5, has a LEF abstract in lef/, written from its layout by `make lef` (part of `make views`), which runs `python3 -m alnrfcells.lef`. The writer reads build/gds/CELL.gds into Magic with the kit's magicrc and writes build/lef/CELL.lef with `lef write -pinonly -nomaster`. `make lef-update` copies the built LEF files to lef/, where they are committed, and CI never refreshes them. The rebuilt check of signoff holds every committed LEF to the one just built, so a change to a layout must be committed with its refreshed LEF.

Each LEF is a CLASS BLOCK macro whose ORIGIN and SIZE are the bounding box of the GDS. A port is a PIN whose geometry is its pin shape alone, so the level above must join it there (the mirror's VSS at the centre of its plate, for example), and the rest of the metal from li1 to met5 is covered by OBS. The wells are left out, because Magic grows pwell 5 nm past the layout's box. PINs follow the port order of the schematic's subcircuit, and each one takes its DIRECTION and USE from the table in `alnrfcells.lef`:

| ports | DIRECTION | USE |
| --- | --- | --- |
| VDD | INOUT | POWER |
| VSS | INOUT | GROUND |
| gates of a pair, IN of a mirror | INPUT | ANALOG |
| drains of a pair, outputs of a mirror | OUTPUT | ANALOG |
| sources of a pair, resistor ends, capacitor plates | INOUT | ANALOG |

The writer fails on a missing, empty or unreadable GDS, on a GDS whose only top cell is not the cell, on a port of the schematic without a pin label, and when Magic writes no LEF, an empty one or a stale one.

## Releases

No release is tagged yet. `signoff run signoff/primitives.toml --release`, run in the clean clone of commit ada3815 after its .ci/run on 2026-12-21, ended with `SIGNOFF PASS primitives: 8 passed; not applicable: goals`. Release 1 of the primitives is still not cut, because signoff/pending holds rows (the amplifier's, its views' and the next release's) and no release is cut while it holds one.

## Layout of the repository

| folder | holds |
| --- | --- |
| src/alnrfcells | device generation, drawing helpers, rings, primitives, the cell catalogue, case files and their wrapper symbols, sizing, the amplifier's sized schematic views, the stage cells, and the readers of their extracted netlists |
| xschem | schematics and symbols; primitives/primitives.sch netlists every sized cell, and rf_vga/ holds the amplifier |
| benches | ngspice testbenches run by signoff (those of the edge-size cells in benches/edge_sizes, of the stage cells in benches/stages and of the amplifier in benches/rf_vga), the sizing check's decks, and the gm/ID sweep in benches/gmid |
| signoff | configurations, the locked limits copied from the specification, pending |
| lef | LEF views of the sized cells and the stage cells, generated by `make lef` and copied here by `make lef-update` |
| doc | the manuals of the primitives, the sizing, the schematic and the stage cells, the design review, records of attempts |
| tests | pytest; tests/cases are inputs written here, tests/fixtures are files taken from elsewhere |
