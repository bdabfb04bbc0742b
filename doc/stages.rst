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
on commit 05dbc9c). signoff checks the reduced netlists against the schematic and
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
