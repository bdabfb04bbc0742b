Sizing of rf_vga
================

rf_vga is sized as five differential common-source stages that draw 270.0 uA from
VDD at nominal bias, IBIAS included, by the sum of their mirror units. The sizes follow
plan resize32_18 and the node capacitance measured on the extracted stage cells (section
Node capacitance). Stage 1 takes 106.7 uA for its noise and stage 2 60 uA, so that
stage 2 adds less than a fifth of stage 1's output noise at tt. Stages 3 and 4 take
26.7 uA each and stage 5 33.3 uA. This is the split of the earlier plan, sized by the
rules of the resize study. Every load drops 0.25 V at its design current, the top of
the 0.2 to 0.25 V range, every pair is 0.25 um long, every ladder 0.35 um long, and
stage 1's load has four segments a half. The sinks still keep their headroom at
ss_cold with the cold load drift. Plan resize30, an earlier step of the resize, moved
20 uA of stage 2's current to stages 3 to 5 and left stage 2 with 0.282 of stage 1's
output noise at tt (section Noise).

Every tail current is a whole number of mirror units. Each stage has its own mirror
with one diode unit and two equal outputs, one for each half of the split tail, and
a sixth mirror, with one output of four units, feeds the VB1 replica. The six diodes
share VBN, so IBIAS divides evenly between them and a unit carries 10/6 = 1.667 uA.
A unit is two fingers of nfet_01v8, 2 um by 0.5 um. The width is the least that
carries the mirror's four met2 tracks, and the length was chosen for the recovery of
VBN after the ENCLK edge (section Recovery after the ENCLK edge).

The sizes are written by ``python3 -m alnrfcells.sizing`` (``make sizes``) to
xschem/rf_vga/sizes.spice from the gm/ID table that ``make gmid`` sweeps and the node
capacitance file xschem/rf_vga/node_capacitance.toml, with ``--plan resize32_18``
(``SIZE_PLAN`` in the Makefile). The first line of the sizes file names the table,
the capacitance file and the plan. The file is committed, and its ``.param`` names
are read both by the schematic, through ``.include``, and by the layout generator,
through ``alnrfcells.sizing.primitives``, which gives each primitive its own
parameters. ``alnrfcells.sizing.check`` runs every primitive's parameter checks that
come before Magic. Figures of the sizing check in this manual are from ``make
sizing-check`` on commit dbe1045, on the committed sizes, unless another run is named.

Current plan
------------

.. list-table:: Current plan (plan resize32_18)
   :header-rows: 1

   * - Branch
     - Units a half
     - Current
   * - IBIAS, into the six diodes
     - 1 each
     - 10 uA
   * - VB1 replica
     - 4
     - 6.67 uA
   * - Stage 1
     - 32
     - 2 x 53.33 uA
   * - Stage 2
     - 18
     - 2 x 30.00 uA
   * - Stages 3 and 4
     - 8
     - 2 x 13.33 uA each
   * - Stage 5
     - 10
     - 2 x 16.67 uA
   * - Total
     -
     - 270.0 uA

The sinks run above their design current at tt, and the check reads 275.2 uA there
(section Budgets).

Devices
-------

Stage 1 runs at gm/ID 22.4 /V at tt, near weak inversion, for its noise. The noise
deck of the check read its least noise figure there on the earlier 0.15 um pair: with
16 fingers of 2.67 to 8 um a device it read 22.55 dB at tt with 4 um and at most
22.92 dB (runs of the check's noise deck on the sizes of commit dea92f4 with the
stage-1 and replica widths changed). The table's gm/ID is flat above this point, and
24 /V would ask for a device ten times as wide. Plan resize32_18 takes stage 1 at
0.25 um, as resize30 did, which gives 16 fingers of 4.75 um a device. At 0.15 um the
resize study read 0.45 dB less gain with the hot drift and 0.35 dB more noise figure
in resize30 (section Node capacitance).

For stages 2 to 5 the sizer takes the gm/ID from the table that gives the most gain
at 315 MHz at ff_hot by a hand model of each output: gm over the admittance of the
load at res low, gds, the stage's own node capacitance from the capacitance file (to
ground, and twice the coupling across the outputs), the drain's cdb and cgd and the
next gate's cgg with its Miller cgd, or 50 fF on stage 5. Plan resize32_18 holds
their length at 0.25 um, and the sizer settled on gm/ID 18 /V. The split pair's finger
cannot be narrower than 1.84 um, which carries its four met2 tracks. The hand model
gives 8.66, 5.59, 5.04 and 4.69 dB for stages 2 to 5 (``python3 -m alnrfcells.sizing``
on commit dbe1045, which writes the committed file), and the check reads 8.80, 5.97,
5.55 and 4.79 dB at ff_hot at code 111. The testbench of the extracted stages and its
own hand comparison are given in *Stage cells of rf_vga*.

.. list-table:: Pairs, loads and tails (a device, or a half)
   :header-rows: 1

   * - Stage
     - Pair, nfet_01v8_lvt (split)
     - Load, res_xhigh_po_0p35 in parallel
     - Tail switches, nfet_01v8_lvt (split)
     - C_J, 10 x 10 um MIM units in antiparallel
   * - 1
     - 16 x 4.75 / 0.25 um
     - 4 x 2.57 um, 4.69 kohm
     - 8 x 2 / 0.15 um
     - 12 + 12 (4.9 pF)
   * - 2
     - 4 x 4.26 / 0.25 um
     - 4 x 4.55 um, 8.34 kohm
     - 4 x 2 / 0.15 um
     - 3 + 3 (1.24 pF)
   * - 3, 4
     - 4 x 1.89 / 0.25 um
     - 4 x 10.2 um, 18.8 kohm
     - 4 x 2 / 0.15 um
     - 3 + 3 (1.24 pF)
   * - 5
     - 4 x 2.37 / 0.25 um
     - 4 x 8.16 um, 15.0 kohm
     - 4 x 2 / 0.15 um
     - 3 + 3 (1.24 pF)

The load resistances are the kit's equations at nominal sheet resistance, each 0.25 V
over its half's design current. Stage 1's load has four segments a half. The first
drawing of stage1 (commit 6c724fe) held the earlier plan's sixteen, a 45 um row whose
output node read 56.3 fF to ground, and a trial drawing of the same cell with four
segments of 2.37 um read 38.5 fF (section Extracted node capacitance). A tail switch
is sized by taking its on-resistance as 1/gm of the same device in saturation at its
gate drive, at ss_cold, for a drop under 10 mV. The check reads at most 8.3 mV there
(stage 1). The two switches of a stage are the two devices of one split pair, whose
ABBA row takes fingers in fours, so the finger count is rounded up to a multiple of
four. C_J is two equal capacitors in antiparallel across the sources, so each source
carries one bottom plate.

The ladders are sized at ss_cold for equal steps in dB, code 000 taking 5 dB of each
stage by the hand model (4.99 to 5.30 dB, 25.7 dB over the five stages). The check
reads a span of 31.28 dB there, and 25.91 dB with the cold drift. Every ladder is
0.35 um long in plan resize32_18, for less capacitance at the same on-resistance. The
on-resistance a micrometre is that of the extracted ladder_l of P2-6 (0.35 um, 2.13
times its tt value at ss_cold and 0.84 V), moved to this design's common mode at that
corner (0.9125 V, VDD less 1.15 times the 0.25 V drop) by the table's gm at the two
gate drives.

.. list-table:: Ladders, pfet_01v8_lvt, 0.35 um, one finger a segment
   :header-rows: 1

   * - Stage
     - G1, G2, G3 widths
   * - 1
     - 1.47, 1.50, 1.67 um
   * - 2
     - 0.62, 0.67, 0.76 um
   * - 3
     - 0.55, 0.56, 0.57 um
   * - 4
     - 0.62, 0.63, 0.64 um
   * - 5
     - 0.83, 0.84, 0.85 um

.. list-table:: Input and bias network
   :header-rows: 1

   * - Part
     - Size
     - Value
   * - RSH, res_high_po_2p85
     - 2 halves of 4 segments of 3.65 um, all in parallel
     - 70.0 ohm at nominal
   * - CC, MIM
     - 24 units of 10 x 10 um
     - 4.9 pF
   * - RB, res_xhigh_po_0p35
     - 2 halves of 2 segments of 2 um, all in series
     - 58.2 kohm
   * - VB1 decoupling, MIM
     - 24 units of 10 x 10 um
     - 4.9 pF
   * - GATE_REF's RB, res_xhigh_po_0p35
     - 2 halves of 2 segments of 2 um, all in series
     - 58.2 kohm, equal to RB
   * - GATE_REF decoupling, MIM
     - 24 units of 10 x 10 um, the third capacitor of the input array
     - 4.9 pF, equal to CC
   * - VB1 replica load, res_xhigh_po_0p35
     - both halves of a parallel array in parallel, each 2 segments of 20.36 um
     - four segments of eight times a stage-1 load segment (150.0 kohm), 37.5 kohm in
       all
   * - VB1 replica device, nfet_01v8_lvt
     - device 1 of a split pair, 4 x 2.38 / 0.25 um, gate and drain on VB1
     - an eighth of a stage-1 device
   * - VB1 replica switch, nfet_01v8_lvt
     - device 2 of the same pair, 4 x 2.38 / 0.25 um, gate on VDD
     -
   * - Mirror units, nfet_01v8
     - 2 fingers of 2 / 0.5 um
     - 1.667 uA
   * - Mirror replica switch, nfet_01v8
     - 1 x 1 / 8 um, gate on VDD
     - one in each of the six diode branches

The VB1 replica carries four mirror units, an eighth of a stage-1 half, at the pair's
current density. Each of its four load segments carries an eighth of a stage-1
segment's current through eight times its resistance, so VB1 sits at the output common
mode of every stage. The check reads VB1 at 0.944 V at tt and 0.911 V at ss_cold, with
the stage outputs at 0.944 to 0.946 V and 0.911 to 0.914 V. The load has no series
joint, because the joint between two 4.7 um segments of an earlier load gave the
operating point a spurious root at sf_cold and fs_cold without a nodeset (design
review, row V1).

Stage 1's second gate is its own net, GATE_REF, rather than VB1 itself. It is biased
from VB1 through an RB equal to the first and decoupled to VSS by a capacitor equal
to CC, so both gates follow VB1 together after the ENCLK edge. The kick that the edge
gives VB1 through the replica's sink then reaches stage 1 as a common-mode step. With
the reference gate on VB1, stage 1 saw a differential step of 10 to 18 mV after every
enable (design review, row V2).

The replica switch of each mirror is a long regular-threshold device rather than a
copy of the tail switch. A copy would drop about 0.2 V less than the sinks' drains
sit below VBN, and the sinks at 0.5 um lose about 23 % of current a volt of drain
voltage. The long switch puts the diode's drain at 0.224 V at ss_cold, beside the
sinks' 0.21 to 0.25 V, which holds the sink currents within 0.74 % of their design
values there (P2-1). At tt and the hot corners the sinks' drains sit higher than the
diodes' (0.30 to 0.34 V against 0.242 V at tt), so the sinks run up to 2.56 % (tt)
and 4.11 % (ff_hot) above design, and the nominal total reads 275.2 uA rather than
270.0 uA. The largest error at both corners is that of the VB1 replica's sink, and
the stages' own sinks read at most 2.49 % and 3.95 %. A replica with its gate on VB1
tracks the sinks at every corner, but the bias loop then has a second operating
point with VB1 low and VBN high, which an ss_cold run found, so it was not taken.

Budgets
-------

The schematic-level check runs the decks of benches/sizing on the sized stages with
their mirrors, switches and ladders, the input network with stage 1's reference gate
and the VB1 replica, all from kit devices. Each stage output carries that stage's
capacitance to ground from the sizes file (``stageK_wiring``), and a capacitor of its
coupling (``stageK_coupling``) joins the two outputs. Stage 1's two gates carry 20 fF
each (``input_wiring``) and each final output 50 fF. Each deck takes its corner's
process section with the res and cap cards of that corner. At ss_cold and sf_cold the
ladders' widths are scaled so that ladder_m's on-resistance matches the extracted
figure of P2-6 (factors 0.991 and 0.986).

.. list-table:: Budgets at their worst corners (make sizing-check on commit dbe1045)
   :header-rows: 1

   * - Budget
     - Figure
     - Limit
     - Worst corner
     - Value
     - Margin
   * - Gain (R3)
     - gain at code 111, ff_hot, res low
     - at least 31 dB
     - ff_hot
     - 34.28 dB
     - 3.28 dB
   * - Gain (R3)
     - gain at code 111 with the hot drift, least of the four hot corners
     - at least 30.04 dB
     - ss_hot
     - 30.97 dB
     - 0.93 dB
   * - Span (R2, P2-6)
     - gain of 111 less 000, ss_cold and sf_cold
     - at least 23 dB
     - ss_cold
     - 31.28 dB
     - 8.28 dB
   * - Span (R2)
     - the same with the cold drift
     - at least 23 dB
     - ss_cold
     - 25.91 dB
     - 2.91 dB
   * - Steps (R2)
     - least of the three steps, nine corners
     - positive
     - ss_cold
     - 9.91 dB
     - 9.91 dB
   * - Headroom (R4)
     - least sink VDS - VDSAT
     - positive
     - ss_cold
     - 0.162 V
     - 0.162 V
   * - Headroom (R4)
     - largest sink current error
     - 2 %
     - ss_cold
     - 0.74 %
     - 1.26 %
   * - Current (R8)
     - supply current, IBIAS included
     - at most 280 uA
     - tt
     - 275.2 uA
     - 4.8 uA
   * - Recovery (R8)
     - tail current within 3 % after the ENCLK edge
     - under 30 ns
     - sf_hot
     - 30.68 ns
     - -0.68 ns, missed
   * - S11 (R1)
     - largest from 300 to 330 MHz, every code
     - under -11 dB
     - fs_hot
     - -12.42 dB
     - 1.42 dB

The hot-drift row is the specification's 28 dB plus the 2.04 dB that 40 mismatch
samples took from the gain at ss_hot with the drift on commit 5df66b7 (32.30 to
30.26 dB, ``make sizing-mismatch``). Every budget but the recovery is met. The tail
currents take 30.68 ns at sf_hot and 30.03 ns at fs_hot to settle within 3 %. This is
a listed miss (design review, row W4), because the enable row's envelope settles
sooner than the tails. The check prints NO on that row, so ``make sizing-check`` ends
with an error after it has written its report.

Of the budgets that are met, the gain with the hot drift has the least margin,
0.93 dB, and the span with the cold drift keeps 2.91 dB. The supply current reads
275.2 uA at tt and 279.2 uA at ff_hot, its highest corner, both under 280 uA. S11 is
worst at the hot corners with res high, where RSH is at its highest. The smallest step
is far above the specification's 0.1 dB at every corner.

.. list-table:: Every corner (make sizing-check on commit dbe1045)
   :header-rows: 1

   * - Corner
     - Gain 111, 011, 001, 000 (dB)
     - Span (dB)
     - S11 (dB)
     - Supply (uA)
     - Sink margin (V)
     - Current error
   * - ff_cold
     - 48.99, 28.42, 11.31, -2.19
     - 51.18
     - -13.24
     - 271.3
     - 0.223
     - 1.01 %
   * - ff_hot
     - 34.28, 11.93, -5.38, -18.78
     - 53.05
     - -19.59
     - 279.2
     - 0.315
     - 4.11 %
   * - fs_cold
     - 43.33, 20.52, 2.83, -10.81
     - 54.13
     - -22.06
     - 274.6
     - 0.211
     - 2.29 %
   * - fs_hot
     - 37.35, 18.28, 1.83, -11.39
     - 48.73
     - -12.42
     - 274.8
     - 0.184
     - 2.53 %
   * - sf_cold
     - 44.27, 31.15, 19.11, 8.55
     - 35.72
     - -22.08
     - 275.6
     - 0.295
     - 2.59 %
   * - sf_hot
     - 38.74, 25.60, 13.06, 2.01
     - 36.73
     - -12.42
     - 276.3
     - 0.262
     - 2.99 %
   * - ss_cold
     - 47.11, 36.43, 25.73, 15.82
     - 31.28
     - -13.39
     - 270.2
     - 0.162
     - 0.74 %
   * - ss_hot
     - 33.15, 17.56, 3.80, -7.80
     - 40.95
     - -19.91
     - 278.7
     - 0.251
     - 4.00 %
   * - tt
     - 40.96, 23.07, 7.64, -4.97
     - 45.92
     - -15.61
     - 275.2
     - 0.242
     - 2.56 %

The DC balance of every stage is zero in these runs, which carry no mismatch.

Headroom at ss_cold
~~~~~~~~~~~~~~~~~~~

At ss_cold the outputs sit at 0.911 to 0.914 V and VB1 at 0.911 V, and the pairs'
sources at 0.212 to 0.257 V. With the loads scaled by the cold drift of 1.17 (section
Load drift) the outputs fall to 0.866 to 0.870 V. Every tail switch works in its
linear region, as a switch should, so its VDS - VDSAT is negative (-0.15 to -0.13 V).
Its drop is what it costs the sink.

.. list-table:: One half of each stage at ss_cold (make sizing-check on commit dbe1045)
   :header-rows: 1

   * - Stage
     - Sink current
     - Sink VDS - VDSAT
     - The same with the cold drift
     - Switch drop
   * - 1
     - 53.73 uA
     - 0.201 V
     - 0.164 V
     - 8.3 mV
   * - 2
     - 29.91 uA
     - 0.168 V
     - 0.131 V
     - 7.6 mV
   * - 3
     - 13.26 uA
     - 0.162 V
     - 0.125 V
     - 3.2 mV
   * - 4
     - 13.27 uA
     - 0.162 V
     - 0.126 V
     - 3.2 mV
   * - 5
     - 16.60 uA
     - 0.165 V
     - 0.128 V
     - 4.1 mV
   * - VB1 replica
     - 6.71 uA
     - 0.196 V
     - 0.158 V
     - 2.0 mV

Stages 2 to 5 keep less saturation margin than stage 1, because their pairs run
further from weak inversion (gm/ID 23.0 to 23.2 /V against 26.1 /V at ss_cold in the
same run) and their sources sit 34 to 44 mV lower.

Recovery after the ENCLK edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The enable deck starts from the operating point with ENCLK low, raises ENCLK in 1 ns
at 5 ns and runs to 105 ns at a 50 ps step. The sinks' drains rise from 0 V at the
edge and kick VBN up, so the tails overshoot to 687 to 764 uA, and the six diodes
discharge VBN. The recovery is the time from the edge until the sum of the tail
currents stays within the band of its value with ENCLK held high.

.. list-table:: Recovery (make sizing-check on commit dbe1045)
   :header-rows: 1

   * - Corner
     - Within 3 %
     - Within 1 %
   * - ff_cold
     - 24.5 ns
     - 30.3 ns
   * - ff_hot
     - 27.8 ns
     - 33.3 ns
   * - fs_cold
     - 22.2 ns
     - 26.0 ns
   * - fs_hot
     - 30.0 ns
     - 35.3 ns
   * - sf_cold
     - 21.6 ns
     - 25.4 ns
   * - sf_hot
     - 30.7 ns
     - 38.0 ns
   * - ss_cold
     - 24.1 ns
     - 29.2 ns
   * - ss_hot
     - 27.2 ns
     - 30.6 ns
   * - tt
     - 24.6 ns
     - 28.5 ns

Against the earlier plan (``make sizing-check`` on commit 5df66b7, 30.3 ns at sf_hot)
the recovery to 3 % is 0.1 to 0.6 ns longer at every corner. sf_hot misses the budget
by 0.68 ns, and fs_hot, which reads 30.0 ns in the table, misses it by 0.03 ns
(30.03 ns). The recovery to 1 %, which has no budget of its own, takes at most 38.0 ns
(sf_hot).

On an earlier current plan (40 units in stage 1, 8 in stage 2) the same deck read a
worst recovery to 3 % of 32.9 ns with 0.4 um sinks and 29.5 ns with 0.45 um sinks,
against 29.0 ns with 0.5 um, so a shorter sink does not recover faster. Its larger
kick undoes the smaller capacitance of VBN.

Load drift
----------

ngspice gives the res_xhigh_po body no temperature coefficient (R10), so the drift
runs rewrite the kit's sheet parameter ``sw_sky130_fd_pr__res_xhigh_po_rs`` after the
models in the kit's own form, random term kept, scaled by 0.86 at the 85 C corners
and 1.17 at the -40 C corners. RSH (res_high_po) keeps the kit's own coefficient.
Every run measures a 100 um reference segment and stops unless it reads nominal
times the res corner times the drift within 1 %. The runs read 1.000, 0.850, 1.150,
0.731 and 1.345 at tt, ff_hot, ss_cold, ff_hot with drift and ss_cold with drift.

.. list-table:: With the load drift (make sizing-check on commit dbe1045)
   :header-rows: 1

   * - Corner
     - Drift
     - Gain 111, plain and drifted (dB)
     - Span, plain and drifted (dB)
     - Least step, drifted (dB)
   * - ss_cold
     - 1.17
     - 47.11, 48.05
     - 31.28, 25.91
     - 8.39
   * - sf_cold
     - 1.17
     - 44.27, 46.11
     - 35.72, 32.06
     - 9.92
   * - ff_cold
     - 1.17
     - 48.99, 50.04
     - 51.18, 47.70
     - 13.15
   * - fs_cold
     - 1.17
     - 43.33, 45.03
     - 54.13, 52.67
     - 13.63
   * - ff_hot
     - 0.86
     - 34.28, 32.03
     - 53.05, 53.32
     - 13.26
   * - ss_hot
     - 0.86
     - 33.15, 30.97
     - 40.95, 41.84
     - 11.59
   * - sf_hot
     - 0.86
     - 38.74, 37.28
     - 36.73, 39.34
     - 11.41
   * - fs_hot
     - 0.86
     - 37.35, 36.01
     - 48.73, 50.19
     - 13.25

The hot drift costs 2.2 dB of gain at ff_hot and ss_hot, which leaves 30.97 dB at
ss_hot, the least of the hot corners, 2.97 dB over the specification's 28 dB before
mismatch. The cold drift lowers the common mode, which weakens the ladders, so the
span at ss_cold falls to 25.91 dB, 2.91 dB over 23 dB. At ss_cold with the drift every
sink keeps 0.125 V or more of saturation margin, and the sinks read up to 1.94 % under
their design current (stage 3, 13.08 uA). At the hot corners with the drift they read
up to 4.59 % over it (ff_hot, the VB1 replica's sink). No row of the check holds the
current error with the drift (design review, row X5).

Mismatch
--------

``make sizing-mismatch`` runs the chain over 40 mismatch samples (seeds 1 to 40, the
kit's mismatch drawn with ``.options seed``) at tt, at ff_hot and ss_hot with the loads
scaled by the hot drift of 0.86, where the gain is least, and at ss_cold with the cold
drift of 1.17, where the span and the steps are least. It runs outside ``make test``.
Its report, doc/sizing/mismatch.txt, and the figures below are from
``make sizing-mismatch`` on the committed sizes, on the tree of commit 4485960 with
local changes, as the report's first line says.

.. list-table:: 40 mismatch samples (make sizing-mismatch on commit 4485960)
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot, drift 0.86
     - ss_hot, drift 0.86
     - ss_cold, drift 1.17
     - Limit
   * - Supply current, mean and sigma
     - 275.25 uA, 5.20 uA
     - 280.48 uA, 4.74 uA
     - 279.94 uA, 4.70 uA
     - 266.85 uA, 5.54 uA
     -
   * - Supply current, largest
     - 288.89 uA
     - 292.91 uA
     - 292.28 uA
     - 281.30 uA
     - 300 uA
   * - DC balance, largest of any stage
     - 25.84 mV
     - 18.29 mV
     - 18.20 mV
     - 35.15 mV
     - 50 mV
   * - Gain at code 111, least
     - 38.75 dB
     - 29.97 dB
     - 28.93 dB
     - 45.70 dB
     - 28 dB
   * - Span, least
     - 45.14 dB
     - 52.85 dB
     - 41.18 dB
     - 24.37 dB
     - 20 dB
   * - Least step
     - 12.39 dB
     - 13.14 dB
     - 11.39 dB
     - 7.59 dB
     - 0.1 dB

With the hot drift and mismatch together the least gain is 28.93 dB at ss_hot, 2.04 dB
under the nominal 30.97 dB, which uses the whole of the 2.04 dB that the hot-drift
budget allows and leaves 0.93 dB over the specification's 28 dB. The span keeps
4.37 dB over 20 dB at ss_cold with the cold drift (24.37 dB), and the DC balance
reaches 35.15 mV there, the largest of the four sets. The supply current's sigma is
1.9 % at tt, and its largest sample lies 11.1 uA under the row at tt and 7.1 uA under
it at ff_hot. These samples carry the measured node capacitance of the sizes file.

Noise
-----

The check's noise deck runs ``.noise`` on the sized chain at 315 MHz, code 111, with
the source resistor noiseless. The kit leaves the loads' thermal noise out (R10), so
the figure reads low by that part.

.. list-table:: Noise of the sized chain (make sizing-check on commit dbe1045)
   :header-rows: 1

   * - Corner
     - NF from .noise
     - Stage 2 over stage 1
     - Stage 3 over stage 1
   * - ff_hot
     - 24.86 dB
     - 0.278
     - 0.084
   * - tt
     - 22.38 dB
     - 0.197
     - 0.043

The shares are each stage's output noise power over that of stage 1's devices. Stage 2
adds 0.197 of stage 1's output noise at tt, under the fifth that the architecture
keeps. At ff_hot, where stage 1's gain falls to 8.65 dB (10.02 dB at tt), it adds
0.278, over the fifth, and the test of that corner is a strict expected failure
(section Tests). Plan resize30 gave stage 2 40 uA, and its sizes read 0.282 at tt and
0.402 at ff_hot, with 22.65 and 25.20 dB of noise figure (``make sizing-check`` on
commit 78bd91b). That finding (design review, row X2) moved the design to plan
resize32_18, which keeps the earlier plan's 60 uA in stage 2. The earlier plan read
0.187 at tt, 0.310 at ff_hot and 22.51 dB at tt (``make sizing-check`` on commit
5df66b7).

On the schematic of rf_vga at the committed sizes, ``signoff sim signoff/rf_vga.toml
ac noise --schematic --corner tt --samples 0`` reads a noise figure of 21.98 dB and a
gain at code 111 of 53.51 dB (commit 4485960). The testbenches of the schematic are
given in *Schematic of rf_vga*.

With the res_xhigh_po loads replaced by ideal resistors of the kit's value, which
carry thermal noise and keep the gain within 0.3 dB, the chain of the earlier plan
read 23.05 dB at tt and 25.81 dB at ff_hot (benches/probes/sizing_review,
``noise_loads.py tt`` and ``noise_loads.py ff_hot``, on the sizes of commit 31fa67b),
0.54 and 0.69 dB above the figures from .noise alone. This probe was not run on
resize30 or resize32_18.

Noise bound
~~~~~~~~~~~

The noise-figure bound of the input stage is derived in *Noise bound of the input
stage*, and its three attempts are recorded in *Attempt: split-tail pair driven on one
gate*, *Attempt: one common-source device* and *Attempt: current-reuse input*, all in
doc/attempts. The study gives the first stage 135 uA, what the supply row leaves after
the architecture's budget for the later stages and the bias, and biases it ideally,
so each bound is optimistic. At 85 C:

.. list-table:: Noise bound of a shunt-matched first stage at 135 uA and 85 C
   :header-rows: 1

   * - First stage
     - Corner
     - NF from .noise
     - NF with the loads' noise
     - Width
     - RSH
   * - split pair
     - tt_hot
     - 21.09 dB
     - 21.73 dB
     - 192 um a device
     - 96.0 ohm
   * - split pair
     - ss_hot
     - 21.22 dB
     - 21.96 dB
     - 128 um a device
     - 95.6 ohm
   * - common source
     - tt_hot
     - 15.57 dB
     - 16.23 dB
     - 192 um
     - 96.0 ohm
   * - common source
     - ss_hot
     - 15.70 dB
     - 16.45 dB
     - 192 um
     - 95.6 ohm
   * - current reuse
     - tt_hot
     - 12.45 dB
     - 12.50 dB
     - 256 um n, 768 um p
     - 96.0 ohm
   * - current reuse
     - ff_hot
     - 12.66 dB
     - 12.72 dB
     - 256 um n, 768 um p
     - 94.4 ohm

Each row was made by ``python3 benches/noise_bound/bound.py TOPOLOGY CORNER 135`` on
the decks of benches/noise_bound (``make noise-bound``), with the loads' thermal noise
added by hand because the kit's res_xhigh_po body has none in ngspice. The hand formula,
``python3 -m alnrfcells.noise build/gmid/table.csv --need``, lies between 0.1 dB below
and 0.55 dB above these figures. By that formula a first stage needs 0.63 to 0.66 mA
in a current-reuse input on its own to reach 9 dB at 85 C, or 0.85 to 0.92 mA with a
second stage of about 0.43 mA held to a fifth of its noise. A single common-source
device needs 1.48 to 1.55 mA and the split pair 6.8 to 7.3 mA. The cheapest of these
is more than twice the 300 uA row, so the nf row stays unmet, and the design takes the
figure that the other rows leave, 22.38 dB from .noise at tt in the check above.

Notes for the benches
---------------------

The res_xhigh_po body's voltage terms give the amplifier's operating point a second,
spurious root. The enable deck's first run at ENCLK low settled with VB1 at 132.9 V at
sf_cold, and the tails then read 2 % off their ENCLK-high values for the whole run.
The decks therefore carry ``.nodeset v(vb1)=1 v(gate)=1``, the chain deck stops when
VBN or VB1 lies outside the supply, and the enable deck stops when either leaves it
at any time step. The replica's load no longer has the series joint on which the
review of the schematic found such a root (design review, row V1), but the decks keep
the nodeset and the guards.

The loads give the stage outputs spurious roots of their own. With only VB1 and GATE
set, the ac deck at ss_hot, mismatch sample 8, code 001 settled with OUT4P at 2.85 V
and OUT4N at 85.9 V while VB1 and IBIAS were normal, and printed -8.6 dB for that
code. The seven decks of benches/rf_vga therefore set the ten stage outputs (OUT1P to
OUT4N, OUTP and OUTN) to 1 V as well, which is their level with ENCLK high. After
every op and at the start of every transient, each deck reads VB1, IBIAS and the ten
outputs, and stops with a line that begins ``bias guard:`` and names the first net
lying more than 1 uV outside 0 to VDD. The 1 uV is there because a stage output with
ENCLK low sits at VDD, and a stand-in whose outputs are tied to VDD reads 4e-16 V
above it.

.. list-table:: Runs of the guarded decks on the schematic
   :header-rows: 1

   * - Run
     - Result
   * - Every deck at the nine corners
     - No guard fired. With ENCLK low the outputs sat 0.076 uV (fs_cold) to 17.9 uV
       (ff_hot) below VDD.
   * - supply, 40 mismatch samples at tt and at the four cold corners
     - No guard fired. With ENCLK low the outputs sat at least 0.07 uV below VDD.
   * - ac, 40 mismatch samples at ss_hot and at ss_cold
     - No guard fired, and every stage output lay between 0.907 and 1.020 V. Sample 8
       at ss_hot reads -4.18, 8.11, 23.26 and 42.88 dB for the codes 000, 001, 011
       and 111, and the smallest step of the 82 runs is 10.33 dB.
   * - ac as above, with only VB1 and GATE set
     - The guard stopped sample 8 at ss_hot at code 001, with OUT4P at 2.85 V. No
       other run left the supply.

The s11, noise, enable, enable_weak and p1db decks were not run over mismatch samples
with the guard, nor was the ac deck at the other seven corners.

``set rndseed`` in .spiceinit leaves the kit's mismatch unseeded in ngspice 45: three
runs of seed 5 read 274.5, 277.5 and 272.0 uA. ``.options seed`` in the deck repeats
exactly, and the mismatch runs use it.

The primitives' track rules set floors that the sizes meet: the split pair's finger is
at least 1.84 um wide, a mirror unit with two outputs at least 1.96 um (2.45 um with
three) and the mirror's replica switch at least 0.98 um.

Extracted node capacitance
--------------------------

``make node-capacitance`` extracts stage1 to stage5 with ``signoff extract
signoff/stages.toml`` and runs ``python3 -m alnrfcells.nodecap``, which reads the flat
netlists in build/extracted with the sizes and the gm/ID table and writes
xschem/rf_vga/node_capacitance.toml at ff_hot. The file is committed, the committed
sizes were made from it, and ``alnrfcells.nodecap.read`` reads it back. ``make
node-capacitance-check`` extracts the cells again and fails unless every stage's
figures lie within 10 % of those that the sizes file was made for.

An output node of stage k is its OUTP (or OUTN) net with, for k under 5, the INP (or
INN) net of stage k+1 as extracted in that stage's own cell. The pieces of a net
that resistance extraction splits (``OUTP__label3xn1``) are merged under the name
before the first ``__``, and a capacitor between two pieces of one net is left out
and counted in a note. Every net but the other side of the pair is taken as AC
ground, the stage's own inputs included. A capacitance to the other side is counted
twice in the total, because the two sides swing in opposite directions.

.. list-table:: Figures of a stage, in fF
   :header-rows: 1

   * - Key
     - Figure
   * - outp_ground_ff, outn_ground_ff
     - extracted capacitance to AC ground
   * - outp_other_ff, outn_other_ff
     - extracted capacitance to the other side
   * - ground_ff
     - the larger of the two sides' ground figures
   * - coupling_ff
     - the mean of the two sides' figures to the other side
   * - pair_drain_ff
     - pair width times (cdb_w + cgd_w)
   * - next_gate_ff
     - stage k+1's pair width times (cgg_w + 3 cgd_w), or the 50 fF load on stage 5
   * - outp_total_ff, outn_total_ff
     - ground + 2 x other + pair drain + next gate

The two device parts are those of the sizer's hand model, taken from the table at the
corner and at stage k's own current density. The reader fails on a missing netlist,
file or net, a netlist without ``.subckt``, an element other than X, R or C, and a
capacitor value that is not a number. tests/test_nodecap.py reads the extracted split
pair of the edge sizes and hand-made netlists in tests/cases/nodecap.

The sizer used to assume 20 fF to ground on every output and nothing across. The first
drawing of the cells, at the sizes of the earlier plan, read more than that on every
node, and most on stage 1, whose load was then a 45 um row of sixteen segments a half.
A trial drawing of stage1 with four segments of 2.37 um a half read 38.5 fF to ground
in place of 56.3 fF. It was not committed. The cells drawn at the committed sizes read
56.0 fF on stage 1 and 20.7 to 34.0 fF on stages 2 to 5, counting the coupling twice.

.. list-table:: Node capacitance of the stage outputs at ff_hot, in fF
   :header-rows: 1

   * - Stage
     - Assumed
     - First drawing, to ground
     - First drawing, coupling
     - First drawing, node
     - Final cells, to ground
     - Final cells, coupling
     - Final cells, node
   * - 1
     - 20
     - 56.3
     - 6.3
     - 68.8
     - 42.4
     - 6.8
     - 56.0
   * - 2
     - 20
     - 23.9
     - 5.3
     - 34.5
     - 23.6
     - 5.2
     - 34.0
   * - 3
     - 20
     - 20.7
     - 4.9
     - 30.6
     - 20.6
     - 4.9
     - 30.3
   * - 4
     - 20
     - 20.9
     - 5.0
     - 30.9
     - 20.8
     - 4.9
     - 30.6
   * - 5
     - 20
     - 16.4
     - 2.5
     - 21.4
     - 16.2
     - 2.3
     - 20.7

A node is the ground figure plus twice the coupling, as a differential signal sees it,
and the assumed 20 fF had no coupling. The first drawing's columns are from ``make
node-capacitance`` on commit 6c724fe, with the sizes of the earlier plan. The final
cells' columns are from ``make node-capacitance`` on commit dbe1045, with the
committed sizes, and that file was not committed. They differ from the committed file,
which was read from the cells of the previous pass of the loop (section Resize from
the drawn stages), by at most 0.3 % (``make node-capacitance-check`` on commit
dbe1045, 10 of 10 figures within 10 %).

Node capacitance
----------------

Without a capacitance file the sizer assumes 20 fF of wiring on every stage output.
Given the node capacitance file of the extracted stages, with ``--capacitance
xschem/rf_vga/node_capacitance.toml``, it takes each stage's own figures instead:
``ground_ff``, the larger side's capacitance to AC ground, and ``coupling_ff``, the
capacitance between the two outputs, which a differential signal sees twice. The hand
model of each stage, the choice of the later pairs and the ladders then use that
stage's figures. The sizes file carries them as ``stageK_wiring`` and
``stageK_coupling`` in farads, and the decks of benches/sizing place the first from
each output to ground and the second across the outputs. The input gates keep the
assumed 20 fF (``input_wiring``), which the file does not cover. The first line of the
sizes file names the capacitance file, or says that the assumed wiring was used, and
names the plan when it is not the current one. tests/test_sizing.py remakes the
committed sizes file from the table, the capacitance file and the plan that this line
names.

Plans of the resize study
~~~~~~~~~~~~~~~~~~~~~~~~~

The earlier plan (``--plan current``, the sizer's default) holds the check's budgets
only up to about 24 fF a side. ``--plan`` takes a plan of the resize study instead,
and ``--plan auto`` picks one by the stage with the most capacitance to ground, the
coupling counted twice. Beyond 44 fF no plan is known to hold, and ``--plan auto``
fails. It fails on the committed capacitance file,
whose stage 1 node reads 56.0 fF (42.44 fF and twice 6.79 fF). The plans' limits are
those of a uniform capacitance on every node, and ``--plan auto`` never picks
resize32_18, which was not run at a uniform capacitance. The Makefile names it
(``SIZE_PLAN``). The committed sizes carry 56.0 fF on stage 1's node and at most
34.0 fF on the others (stage 2), and hold every budget but the recovery (section
Budgets).

.. list-table:: Plans of the resize study
   :header-rows: 1

   * - Plan
     - Node capacitance
     - Sink units a half, stages 1 to 5
     - Changes from plan current
   * - current
     - up to 24 fF
     - 32, 18, 8, 8, 10
     -
   * - resize30
     - up to 34 fF
     - 32, 12, 10, 10, 12
     - every load drops 0.25 V, every pair is 0.25 um long, the ladders of stages 2
       to 5 are 0.35 um long
   * - resize40
     - up to 44 fF
     - 24, 14, 12, 12, 14
     - as resize30
   * - resize32_18
     - not run at a uniform capacitance
     - 32, 18, 8, 8, 10
     - as resize30

Every plan now takes stage 1's load in four segments a half. The 0.25 V drop is the
top of the range that the headroom allows, and raises the gain of the stages that sit
near their load's limit. The figures of this section are from
``benches/probes/sizing_review/resize.py`` on commit 695323b, when stage 1's load had
sixteen segments a half in every plan, and its options change one part of a plan. With
its later pairs at 0.15 um, which the hand model prefers, resize40 at 40 fF reads
32.50 dB at ff_hot against 33.77 dB (``--pair-length 0.15``), because their output
conductance in the chain lies 20 to 25 % over the table's. With stage 1 at 0.15 um,
resize30 at 30 fF reads 31.08 dB with the hot drift and 22.86 dB of noise figure at
tt, against 31.53 and 22.51 dB (``--first-length 0.15``). With its ladders at 0.5 um,
resize40 at 40 fF reads 29.85 dB with the hot drift, under the budget
(``--ladder-length 0.5``).

.. list-table:: The plans at a uniform node capacitance with 2 fF across (resize.py on commit 695323b)
   :header-rows: 1

   * - Plan
     - Ground
     - Gain, ff_hot
     - Gain with the hot drift, ss_hot
     - Span with the cold drift
     - Supply, tt
     - Recovery, sf_hot
     - NF, tt
   * - current
     - 20 fF
     - 34.08 dB
     - 31.01 dB
     - 27.53 dB
     - 276.3 uA
     - 30.3 ns
     - 22.53 dB
   * - current
     - 30 fF
     - 30.61 dB
     - 27.80 dB
     - 28.32 dB
     - 276.3 uA
     - 30.3 ns
     - 22.62 dB
   * - resize30
     - 20 fF
     - 38.67 dB
     - 34.78 dB
     - 24.68 dB
     - 274.8 uA
     - 30.3 ns
     - 22.41 dB
   * - resize30
     - 30 fF
     - 35.10 dB
     - 31.53 dB
     - 25.71 dB
     - 274.8 uA
     - 30.3 ns
     - 22.51 dB
   * - resize30
     - 40 fF
     - 31.60 dB
     - 28.30 dB
     - 26.49 dB
     - 274.8 uA
     - 30.4 ns
     - 22.64 dB
   * - resize40
     - 40 fF
     - 33.77 dB
     - 30.15 dB
     - 25.77 dB
     - 274.1 uA
     - 32.1 ns
     - 23.59 dB

Each row is ``resize.py --ground FF --coupling 2 --plan PLAN``, which sizes the plan at
that capacitance and runs the whole check. The recovery stays a listed miss in every
plan (design review, row W4), and resize40 lengthens it by 1.8 ns. S11 reads -12.42 dB
in every row. Stage 2 adds 0.24 of stage 1's output noise at tt in resize30 at 30 fF
and 0.21 in resize40 at 40 fF, over the fifth that the architecture keeps, but moving
current from stage 1 to stage 2 raises the noise figure: resize30 with 30 and 14 units
reads 22.63 dB at 30 fF (``--units 30,14,10,10,12``). At 40 fF stage 1 cannot keep
more than 24 units: 26 units read 29.80 dB with the hot drift (``--units
26,12,12,12,14``). Forty mismatch samples with the hot drift lowered the least gain at
ss_hot by 2.00 dB in resize30 at 30 fF and by 1.99 dB in resize40 at 40 fF, to 29.53
and 28.16 dB (``sizecheck.mismatch`` on those sizes, seeds 1 to 40). Four stages at
40 fF, with 40, 28, 24 and 32 uA a half, read 29.89 dB at ff_hot, 26.95 dB with the
hot drift and 20.02 dB of span with the cold drift (``--four --units 20,14,12,16``),
under three budgets.

Plan resize32_18 does not move current from stage 1 to stage 2. It gives stage 2 back
the units that resize30 moved to stages 3 to 5, so it has the units of plan current
with the rules of resize30. It was run on the measured capacitance of the drawn cells
only (section Resize from the drawn stages).

Resize from the drawn stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The committed sizes took four passes of drawing the cells (``make stages``), reading
their node capacitance (``make node-capacitance``) and sizing from it (``make
sizes``). Each pass sizes from the cells of the pass before, and the loop stops when
``make node-capacitance-check`` finds every figure of the new cells within 10 % of
those that their sizes were made for. With the first drawing's capacitance the earlier
plan misses the gain with the hot drift (table below), so the design moved to
resize30, and stage 1's load went to four segments a half. The first pass sized
resize30 from a trial drawing, the cells of the earlier plan with stage 1's load in
four segments of 2.37 um. resize30 converged in the second pass, and its stage 2 then
read over a fifth of stage 1's noise (section Noise), so the third pass sized
resize32_18 from the second pass's cells.

.. list-table:: Passes of the loop
   :header-rows: 1

   * - Pass
     - Plan
     - Sized from
     - Cells drawn at its sizes
   * - 1
     - resize30
     - the trial drawing
     - stage 2's ground 12 % and stage 5's coupling 13 % off
   * - 2
     - resize30
     - the cells of pass 1
     - every figure within 0.6 % (``make node-capacitance-check`` on commit 78bd91b)
   * - 3
     - resize32_18
     - the cells of pass 2
     - stage 2's ground 13 % off (23.62 against 20.90 fF)
   * - 4
     - resize32_18
     - the cells of pass 3, the committed capacitance file
     - every figure within 0.3 % (``make node-capacitance-check`` on commit dbe1045)

Stage 2's ground in pass 3 is that of the committed capacitance file, which ``make
node-capacitance`` wrote on the cells of pass 3 and commit 4485960 holds, against the
20.90 fF of the cells of pass 2 (``make node-capacitance`` on commit 78bd91b).

.. list-table:: Budgets through the resize
   :header-rows: 1

   * - Budget
     - Limit
     - Earlier plan, 20 fF assumed
     - Earlier plan, first drawing's capacitance
     - resize30, pass 2
     - resize32_18, committed sizes
   * - Gain at code 111, ff_hot
     - at least 31 dB
     - 35.49 dB
     - 31.46 dB
     - 36.48 dB
     - 34.28 dB
   * - Gain with the hot drift, least of the hot corners
     - at least 30.04 dB
     - 32.30 dB
     - 28.56 dB, missed
     - 32.83 dB
     - 30.97 dB
   * - Span with the cold drift, ss_cold
     - at least 23 dB
     - 27.19 dB
     - 28.01 dB
     - 25.27 dB
     - 25.91 dB
   * - Supply current, tt
     - at most 280 uA
     - 276.3 uA
     - 276.3 uA
     - 274.8 uA
     - 275.2 uA
   * - Recovery to 3 %, sf_hot
     - under 30 ns
     - 30.3 ns, missed
     - 30.28 ns, missed
     - 30.33 ns, missed
     - 30.68 ns, missed

The first column is from ``make sizing-check`` on commit 5df66b7, whose report had no
drift rows, so its two drift figures are from the drift runs of that check. The second
column was made by ``python3 -m alnrfcells.sizing --capacitance`` on the first
drawing's capacitance file with plan current, on the sizing code of commit 695323b,
and the check on those sizes. Neither its sizes nor its report is committed. The third
column is from ``make sizing-check`` on commit 78bd91b and the fourth from ``make
sizing-check`` on commit dbe1045. Both resizes give up span with the cold drift for
gain, as the study's rows also show. With less current in stages 3 to 5, resize32_18
reads 2.20 dB less gain at ff_hot and 1.86 dB less with the hot drift than resize30,
and 0.64 dB more span with the cold drift.

Four stages
-----------

Four stages do not hold the budgets with their margins. benches/probes/four_stages.py
sizes a chain without stage 4, with five mirrors (2 uA a unit), 56, 28, 20 and 24 uA a
half in stages 1, 2, 3 and 5 and 270 uA in all. Run on commit 0a8ac19, it reads
31.54 dB at ff_hot, 0.54 dB over the budget, and 25.21 dB of span at ss_cold, with
20 fF of wiring a node. The hot drift was not run on it. At the 2.9 dB that the drift
cost the five-stage chain of the earlier plan, it would leave about 28.6 dB, with
nothing for mismatch.

Cost
----

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - Cost
   * - make sizes
     - none (the gm/ID table)
     - about 2 core-seconds
   * - make sizing-check
     - 9 chain, 8 drift, 9 enable, 2 noise, 4 ladder runs
     - 70 core-seconds (39 s on 2 cores)
   * - pytest tests/test_sizing.py tests/test_sizecheck.py
     - the check and 7 more chain runs
     - 87 core-seconds (56 s on 2 cores)
   * - make sizing-mismatch
     - 40 chain runs at each of tt, ff_hot, ss_hot and ss_cold
     - 250 core-seconds (128 s on 2 cores), outside make test

Every ngspice run has one thread, and at most two run at once. The costs were
measured on commit 5df66b7 as user and system time, on a machine of 8 cores that
other jobs were also using.

Tests
-----

tests/test_sizing.py holds the committed sizes equal to those that the sizer makes
from the build's table and the capacitance file and plan that their first line names,
runs every primitive's checks on them and one size just past each limit, and reads
garbled, doubled and missing sizes files. tests/test_sizecheck.py holds each budget
at its corner and the sinks' saturation at ss_cold with the cold drift. Its hand
comparisons are:

- the chain's S11 with RSH replaced by an ideal 75 ohm resistor and the amplifier
  driven through an ideal buffer, against -13.98 dB;
- stage 3's gain at 3 MHz with C_J a thousand times larger, against gm (R || 1/gds)
  from its operating point, within 0.3 dB;
- stage 2's load from its operating point against the kit's equations, within 3 %;
- the supply current at ss_cold against IBIAS plus the unit count, within 2 %;
- the DC balance of stages 2 to 4 with one more segment on every OUTP load, against a
  fifth of the OUTN drop, within 5 %;
- the schematic ladder_m against the extracted figure of P2-6, within 3 %;
- the recovery of an exponential of known time constant, and the noise figure of a
  density equal to the source's own (3.01 dB).

Two tests are strict expected failures: the recovery to 3 % at sf_hot, which reads
30.68 ns against 30 ns (design review, row W4), and stage 2's share of the noise at
ff_hot (0.278, over a fifth). test_stage2_noise_share_at_tt holds the share at tt
under a fifth (0.197).

test_gain_at_ff_hot_with_40_ff_a_node puts 40 fF to ground and no coupling on every
stage output and holds the gain at ff_hot to its 31 dB budget. On the sizes made for
20 fF the same deck read 28.70 dB (design review, row S1). test_coupling_counts_twice
holds 8 fF across stage 3's outputs equal to 16 fF more to ground, within 0.05 dB of
stage 3's gain at tt. Both rewrite the wiring and coupling lines of the sizes file
whatever their values, and both pass on the committed sizes (pytest with ``-k "40_ff
or coupling_counts"`` on commit dbe1045).
