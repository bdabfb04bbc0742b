Stage cells of rf_vga
=====================

Each of the five gain stages of rf_vga is a layout cell, stage1 to stage5, drawn by
``python3 -m alnrfcells.stage`` (``make stages``) from the primitives that
``alnrfcells.sizing.primitives`` gives for that stage at the sizes of
xschem/rf_vga/sizes.spice. The cell holds the split pair, the load array, the ladder,
the tail switches (a second split pair with both gates on ENCLK), the stage's mirror
with its replica switch and C_J as a MIM array of two capacitors in antiparallel.
Every primitive is drawn by its own function, inside its own guard ring, and the
stage draws only the routes between them. Its schematic is the sized stage of the
schematic issue, xschem/rf_vga/sized/stageK.sch, which the LVS check matches with
every device size.

.. image:: stages/stage3.png
   :alt: layout of stage3

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
     - Description
   * - INP, INN
     - met2
     - left edge
     - gates of the pair (G1, G2)
   * - OUTP, OUTN
     - met3
     - upper ends of the two output trunks
     - the stage's outputs
   * - ENCLK
     - met3
     - left edge
     - gates of both tail switches
   * - GAIN2, GAIN1, GAIN0
     - met3
     - left edge, above the ladder
     - gates of the ladder's segments 1, 2 and 3, on when low
   * - VBN
     - met3
     - above the mirror
     - gate line of the mirror, whose diode unit is on this net
   * - VDD, VSS
     - met4
     - upper ends of the two supply trunks
     - supplies

The subcircuit's port order is INP, INN, OUTP, OUTN, ENCLK, GAIN2, GAIN1, GAIN0, VBN,
VDD, VSS, that of stage.sch.

Floorplan
---------

The load, the ladder, the pair and the tail switches stand in a column, top to
bottom, with their right edges aligned, and the mirror lies under the column with its
right edge on the same line. Every port that carries the signal leaves a primitive on
the right, into a channel of vertical met3 trunks: OUTN, OUTP, TAILP, TAILN, SOURCEP
and SOURCEN, nearest the column first. Each primitive's met2 track is carried straight
out of the primitive to its trunk, and a via2 joins it there. The stage checks every
such path against the primitive's own shapes of that layer and refuses to draw a stub
that would pass within spacing of another net. The MIM array stands beyond the
channel with its bottom level with the mirror's. Its top plates (met5 spines on its
left) are reached from the source trunks by met4, and its bottom plates (met3 spines
on its right) by met3 routes round the array, B1 over it to SOURCEN and B2 under it to
SOURCEP.

Gates and control lines leave on the left. The pair's outermost gate tracks, G1
below the row and G2 above it, run to INP and INN at the left edge, the tail
switches' two gate tracks are joined there to ENCLK, and the ladder's three gates rise
through via2 into met3 lines that run left above the ladder. The mirror's IN spine is
carried up to VBN. Two met4 trunks in the left channel carry the supplies. Every
p-tap ring is joined to VSS by a met1 strap from its lower band and a via stack, the
mirror's ring by a stack on its upper band, and the MIM array's ring by a met1 strap
under the right channel to the mirror's ring. The ladder's n-tap ring, the load's two
VDD tracks and the mirror's replica-switch gate are joined to VDD.

The two outputs are drawn alike. The load's half A has its output (A2) at the array's
lower end and half B its output (B1) at the upper end, so each output track lies
beside a VDD track of the other half and not beside the other output. In the first
drawing, with both outputs at the lower end, the two tracks of stage3's load coupled
5.5 fF, which counts twice for a differential signal. The output trunks stand 2.5 um
apart and span the same height, so each output carries the same length of trunk.

Build and sign-off
------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``make stages``
     - draws build/stages/gds/stage1.gds to stage5.gds
   * - ``make lef``
     - writes the stages' LEF to build/lef, which ``make lef-update`` copies to lef/
   * - ``make stage-netlists``
     - extracts the five cells with Magic (``signoff extract``) and writes the copies
       that the stage testbench runs
   * - ``make node-capacitance``
     - writes xschem/rf_vga/node_capacitance.toml from the extracted cells
   * - ``make node-capacitance-check``
     - fails unless every stage's extracted capacitance lies within 10 % of what the
       sizes file was made for
   * - ``signoff run signoff/stages.toml``
     - DRC on Magic's and KLayout's decks, LVS, rc extraction, LEF, the stage testbench
       at the nine corners

signoff/stages.toml extracts the cells with resistance and capacitance. Its testbench
runs Magic's netlist with one change, made by ``python3 -m alnrfcells.reduce``: the
pieces of VSS and VDD are joined into one node each and their wire resistors dropped,
while every capacitor and the resistors of every other net are kept. The rings and the
MIM array's dummy units make VSS a mesh of 9,424 resistors out of 9,850 in stage3, and
the chain of the five cells took 8.4 minutes at tt on Magic's netlists against 82 s on
the reduced ones. The two gave the same gains to within 0.004 dB at tt at every code
(``signoff sim signoff/stages.toml stage --corner tt`` with and without the reduction,
on commit 05dbc9c), and the chain's gain to within 0.008 dB at code 111 and 0.031 dB
at code 000 at ss_cold in the review of the resize (design review, section Findings of
the review of the resize). signoff checks the reduced netlists against the schematic and
against Magic's capacitance before the testbench runs.

Stage testbench
---------------

benches/stages/stage.sp chains the five extracted cells, stage1 driving stage2 and so
on, so every stage is loaded by the next stage's gates and their wiring, and stage5 by
50 fF on each output. Each stage's VBN net takes its share of IBIAS (10/6 uA) from an
ideal source. Stage 1's input common mode is set to its own output level by three
operating points, since VB1 sits at the level of a replica of stage 1's half circuit.
For each code the deck checks the operating point (every output between 0.6 V and VDD)
and prints each stage's gain at 315 MHz, with its span and least step.

Figures
-------

The five cells at the sizes of plan resize32_18 (commit dbe1045) pass every check of
``signoff run signoff/stages.toml``, whose verdict was ``SIGNOFF PASS stages: 7
passed; not applicable: goals, faults`` in 3 min 9 s on two cores.

.. list-table:: Cells and output nodes (make node-capacitance on commit dbe1045)
   :header-rows: 1

   * - Cell
     - Area
     - OUTP to ground
     - OUTN to ground
     - Across
     - A side in all, the coupling twice
   * - stage1
     - 18,155 um2
     - 42.4 fF
     - 40.8 fF
     - 6.8 fF
     - 56.0 fF
   * - stage2
     - 8,937 um2
     - 23.6 fF
     - 22.1 fF
     - 5.2 fF
     - 34.0 fF
   * - stage3
     - 7,742 um2
     - 20.6 fF
     - 19.1 fF
     - 4.9 fF
     - 30.3 fF
   * - stage4
     - 7,752 um2
     - 20.8 fF
     - 19.3 fF
     - 4.9 fF
     - 30.6 fF
   * - stage5
     - 7,899 um2
     - 16.2 fF
     - 14.9 fF
     - 2.3 fF
     - 20.7 fF

The five cells take 50,485 um2 together, which already exceeds the 0.05 mm2 of the
specification's stretch area row before the input network, the bias and the block's
wiring are added, so the block misses that row.

A node's capacitance is its extracted wiring and the primitives' own tracks, with the
next stage's input wiring, and leaves out the devices' junctions and gates, which the
sizer and the testbenches take from the kit's models. The sizer assumed 20 fF to
ground a node before the cells were drawn. The MIM arrays of C_J take most of each
cell's area.

.. list-table:: Gain at 315 MHz of each extracted stage, code 111 / code 000, dB (the stages run above)
   :header-rows: 1

   * - Corner
     - stage1
     - stage2
     - stage3
     - stage4
     - stage5
   * - tt
     - 10.14 / 1.55
     - 10.27 / 2.02
     - 7.04 / -2.07
     - 6.61 / -2.92
     - 5.97 / -3.36
   * - ss_cold
     - 11.52 / 5.39
     - 11.74 / 5.85
     - 8.15 / 2.00
     - 7.71 / 1.17
     - 7.11 / 0.59
   * - ss_hot
     - 8.64 / 0.81
     - 8.65 / 1.42
     - 5.79 / -2.36
     - 5.39 / -3.21
     - 4.69 / -3.76
   * - ff_cold
     - 11.59 / 2.23
     - 11.76 / 2.54
     - 8.29 / -1.79
     - 7.84 / -2.64
     - 7.32 / -2.94
   * - ff_hot
     - 8.64 / -1.00
     - 8.63 / -0.58
     - 5.86 / -4.68
     - 5.45 / -5.56
     - 4.83 / -5.92
   * - sf_cold
     - 10.92 / 3.99
     - 10.63 / 4.34
     - 7.80 / 0.77
     - 7.36 / -0.06
     - 6.94 / -0.63
   * - sf_hot
     - 9.64 / 2.56
     - 9.97 / 3.16
     - 6.41 / -0.79
     - 5.98 / -1.64
     - 5.18 / -2.19
   * - fs_cold
     - 10.71 / 0.70
     - 10.54 / 1.14
     - 7.71 / -2.99
     - 7.28 / -3.88
     - 6.84 / -4.25
   * - fs_hot
     - 9.32 / 0.22
     - 9.81 / 0.82
     - 6.27 / -3.44
     - 5.84 / -4.33
     - 5.03 / -4.76

The least step of any stage is 1.92 dB (stage3 at ss_cold), against the 0.1 dB of the
stage_monotonic row. At ff_hot the sizer's hand model, with each node's measured
capacitance, gives 8.84, 5.62, 5.08 and 4.72 dB for stages 2 to 5 (``make sizes`` on
commit dbe1045), within 0.4 dB of the extracted cells. The five stages sum to
33.41 dB at ff_hot, and the sizing check's chain of kit devices with the same node
capacitance reads 34.28 dB. Most of the difference is the coupling from each stage's
input to its own outputs, which the gain multiplies and the node capacitance counts
once (design review, rows L7 and X3). tests/test_stage_bench.py compares the
testbench on the schematic with the hand model at ff_hot within 0.5 dB a stage.
