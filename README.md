# alnrfcells

alnrfcells is a library of SKY130 layout primitives for low-power RF front ends, and the home of rf_vga, a 315 MHz low-noise variable-gain amplifier for OOK wake-up receivers that is to be assembled only from these primitives and signed off after extraction. Every device is drawn by Magic's sky130 generators, the primitives are placed and routed with klayout.db, each has an xschem schematic for LVS, and each family is characterised by an ngspice testbench on its extracted netlist at nine corners.

## Primitives

| cell | what it is | ports |
| --- | --- | --- |
| pair_s, pair_m, pair_l | interdigitated nfet_01v8_lvt pair, common source, ABBA order, one dummy at each end, in a substrate ring | D1 D2 G1 G2 S VSS |
| pair_split_s, pair_split_m, pair_split_l | the same pair with split sources: a diffusion break and a dummy wherever an A unit meets a B unit | D1 D2 G1 G2 S1 S2 VSS |
| mim_s, mim_m, mim_l | cap_mim_m3_1 units in a common-centroid grid, split into two or three capacitors, in a ring of dummy units whose plates are tied to VSS | T1 B1 T2 B2 (T3 B3) VSS |

| size | finger width | fingers a device | length |
| --- | --- | --- | --- |
| s | 2 um | 4 | 0.15 um |
| m | 4 um | 8 | 0.15 um |
| l | 4 um | 16 | 0.15 um |

| size | MIM unit | units a capacitor | active grid | units with dummies | capacitors at tt |
| --- | --- | --- | --- | --- | --- |
| s | 5 x 5 um | 2, 2 | 2 x 2 | 16 | 106 fF, 106 fF |
| m | 10 x 10 um | 4, 8 | 3 x 4 | 30 | 0.82 pF, 1.65 pF |
| l | 11 x 11 um | 16, 8, 4 | 4 x 7 | 54 | 3.98 pF, 1.99 pF, 0.99 pF |

The MIM capacitances are the kit's model at tt, 2 fF/um2 over the unit grown by 0.15 um on each axis. mim_l holds a 4 pF capacitor, the size of the first stage's split-tail capacitor or input coupling capacitor, beside 2 pF and 1 pF ones for the later stages' split tails. Each capacitor's top plate (Tk) is its port on met5 at the left side of the array and its bottom plate (Bk) is on met3 at the right, with VSS beside the bottom plates.

Each primitive is a Python function (`alnrfcells.pair.pair`) that takes its sizes in micrometres and returns the layout cell with its ports labelled on metal and the port order of its SPICE subcircuit. Device cells are written once per build to build/devices/, named by their parameters.

## Set-up

The machine needs Magic, netgen, xschem, ngspice, KLayout and the sky130A kit under `PDK_ROOT`, and the sign-off command `signoff`, which this project does not provide. Python 3.10 or newer installs the rest (klayout and pytest from PyPI).

    make          # builds every device, layout and netlist, then runs signoff on every configuration
    make test     # the same build, then pytest and signoff; .ci/run calls this

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, the one list of open items, which CI prints.

## Layout of the repository

| folder | holds |
| --- | --- |
| src/alnrfcells | device generation, drawing helpers, rings, primitives, the cell catalogue |
| xschem | schematics and symbols; primitives/primitives.sch netlists every sized cell |
| benches | ngspice testbenches run by signoff |
| signoff | configurations, the locked limits copied from the specification, pending |
| doc | design review, records of attempts |
| tests | pytest; tests/cases are inputs written here, tests/fixtures are files taken from elsewhere |
