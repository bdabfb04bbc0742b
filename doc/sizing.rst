Sizing of rf_vga
================

rf_vga is sized as five differential common-source stages that draw 270.0 uA from
VDD at nominal bias, IBIAS included. Stage 1 takes 106.7 uA for its noise and
stage 2 takes 60 uA, so that stage 2 adds less than a fifth of stage 1's output
noise at tt. Stages 3 and 4 run at 26.7 uA each and stage 5, which drives the 50 fF
loads, at 33.3 uA. Every output sits 0.23 V below VDD at tt, the low end of the 0.2 to
0.25 V range, so the sinks keep their headroom at ss_cold with the cold load drift.

Every tail current is a whole number of mirror units. Each stage has its own mirror
with one diode unit and two equal outputs, one for each half of the split tail, and
a sixth mirror, with one output of four units, feeds the VB1 replica. The six diodes
share VBN, so IBIAS divides evenly between them and a unit carries 10/6 = 1.667 uA.
A unit is two fingers of nfet_01v8, 2 um by 0.5 um. The width is the least that
carries the mirror's four met2 tracks, and the length is the longest that still lets
VBN recover from the ENCLK edge in time.

The sizes are written by ``python3 -m alnrfcells.sizing`` (``make sizes``) from the
gm/ID table that ``make gmid`` sweeps, to xschem/rf_vga/sizes.spice. The file is
committed, and its ``.param`` names are read both by the schematic, through
``.include``, and by the layout generator, through ``alnrfcells.sizing.primitives``,
which gives each primitive its own parameters. ``alnrfcells.sizing.check`` runs
every primitive's parameter checks that come before Magic.

Current plan
------------

.. list-table::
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

Devices
-------

Stage 1 runs at gm/ID 22.4 /V at tt (0.15 um), near weak inversion, for its noise.
The noise deck of the check read its least noise figure there: with 16 fingers of
2.67, 3.3, 3.6, 4, 6 and 8 um a device it read 22.92, 22.76, 22.66, 22.55, 22.57 and
22.77 dB at tt (runs of the check's noise deck on the sizes of commit dea92f4 with
the stage-1 and replica widths changed). The table's gm/ID is flat above this point,
and 24 /V would ask for a device ten times as wide.

For stages 2 to 5 the sizer takes the length and gm/ID from the table that give the
most gain at 315 MHz at ff_hot by a hand model of each output: gm over the admittance
of the load at res low, gds, 20 fF of wiring, the drain's cdb and cgd and the next
gate's cgg with its Miller cgd, or 50 fF on stage 5. It settled on 0.25 um at
gm/ID 18 /V. The split pair's finger cannot be narrower than 1.84 um, which carries
its four met2 tracks. The hand model gives 8.91, 6.54, 6.02 and 4.57 dB for stages 2
to 5, and the check reads 8.98, 6.77, 6.46 and 4.64 dB at ff_hot.

.. list-table:: Pairs, loads and tails (a device, or a half)
   :header-rows: 1

   * - Stage
     - Pair, nfet_01v8_lvt (split)
     - Load, res_xhigh_po_0p35 in parallel
     - Tail switches, nfet_01v8_lvt (split)
     - C_J, 10 x 10 um MIM units in antiparallel
   * - 1
     - 16 x 3.86 / 0.15 um
     - 16 x 9.38 um, 4.31 kohm
     - 8 x 2 / 0.15 um
     - 12 + 12 (4.9 pF)
   * - 2
     - 4 x 4.26 / 0.25 um
     - 4 x 4.19 um, 7.67 kohm
     - 4 x 2 / 0.15 um
     - 3 + 3 (1.24 pF)
   * - 3, 4
     - 4 x 1.89 / 0.25 um
     - 4 x 9.38 um, 17.2 kohm
     - 4 x 2 / 0.15 um
     - 3 + 3 (1.24 pF)
   * - 5
     - 4 x 2.37 / 0.25 um
     - 4 x 7.51 um, 13.8 kohm
     - 4 x 2 / 0.15 um
     - 3 + 3 (1.24 pF)

The load resistances are the kit's equations at nominal sheet resistance. A tail
switch is sized by taking its on-resistance as 1/gm of the same device in saturation
at its gate drive, at ss_cold, for a drop under 10 mV. The two switches of a stage
are the two devices of one split pair, whose ABBA row takes fingers in fours, so the
finger count is rounded up to a multiple of four. C_J is two equal capacitors in
antiparallel across the sources, so each source carries one bottom plate.

The ladders are sized at ss_cold for equal steps in dB, code 000 taking 5 dB of each
stage by the hand model, 25.3 dB over the five stages. The check reads 32.43 dB there,
and the difference is kept as margin for the extracted ladders. The on-resistance a
micrometre is that of the extracted ladders of P2-6 (ladder_m read 46.74 kohm at
ss_cold and 0.84 V, ladder_l 2.13 times its tt value), moved to this design's common
mode at that corner (0.936 V) by the table's gm at the two gate drives.

.. list-table:: Ladders, pfet_01v8_lvt, one finger a segment
   :header-rows: 1

   * - Stage
     - Length
     - G1, G2, G3 widths
   * - 1
     - 0.35 um
     - 0.98, 1.13, 1.32 um
   * - 2
     - 0.5 um
     - 0.91, 1.02, 1.19 um
   * - 3
     - 0.5 um
     - 0.74, 0.75, 0.82 um
   * - 4
     - 0.5 um
     - 0.83, 0.84, 0.89 um
   * - 5
     - 0.5 um
     - 1.40, 1.41, 1.42 um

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
     - both halves of a parallel array in parallel, each 2 segments of 18.73 um
     - four segments of twice a stage-1 load segment (137.9 kohm), 34.5 kohm in all
   * - VB1 replica device, nfet_01v8_lvt
     - device 1 of a split pair, 4 x 1.93 / 0.15 um, gate and drain on VB1
     - an eighth of a stage-1 device
   * - VB1 replica switch, nfet_01v8_lvt
     - device 2 of the same pair, 4 x 1.93 / 0.15 um, gate on VDD
     -
   * - Mirror units, nfet_01v8
     - 2 fingers of 2 / 0.5 um
     - 1.667 uA
   * - Mirror replica switch, nfet_01v8
     - 1 x 1 / 8 um, gate on VDD
     - one in each of the six diode branches

The VB1 replica carries four mirror units, an eighth of a stage-1 half, at the pair's
current density. Each of its four load segments carries half a stage-1 segment's
current through twice its resistance, so VB1 sits at the output common mode of every
stage and stage 1's sources sit where the later stages' do. The load has no series
joint, because the joint between two 4.7 um segments of the earlier load gave the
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
sinks' 0.23 to 0.25 V, which holds the sink currents within 0.7 % of their design
values there (P2-1). At tt and the hot corners the sinks' drains sit higher than the
diodes', so the sinks run up to 3.0 % (tt) and 5.2 % (ff_hot) above design, and the
nominal total reads 276.3 uA rather than 270.0 uA. The largest error at ff_hot rose
from 4.8 % on commit be0ca51 to 5.2 % because it is now that of the VB1 replica's
sink, whose switch is now as wide as its device, while the stages' own sinks read at
most 4.83 %. A replica with its gate on VB1 tracks the sinks at every corner,
but the bias loop then has a second operating point with VB1 low and VBN high, which
an ss_cold run found, so it was not taken.

Budgets
-------

The schematic-level check runs the decks of benches/sizing on the sized stages with
their mirrors, switches and ladders, the input network with stage 1's reference gate
and the VB1 replica, all from kit devices, with 20 fF of wiring on every output and
50 fF on each final output. Each deck takes its corner's process section with the res
and cap cards of that corner. At ss_cold and sf_cold the ladders' widths are scaled so
that ladder_m's on-resistance matches the extracted figure of P2-6 (factors 0.991 and
0.986). The figures below are from ``make sizing-check`` on commit 5df66b7.

.. list-table:: Budgets at their worst corners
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
     - 35.49 dB
     - 4.49 dB
   * - Span (R2, P2-6)
     - gain of 111 less 000
     - at least 23 dB
     - ss_cold
     - 32.43 dB
     - 9.43 dB
   * - Steps (R2)
     - least of the three steps, nine corners
     - positive
     - ss_cold
     - 10.26 dB
     - 10.26 dB
   * - Headroom (R4)
     - least sink VDS - VDSAT
     - positive
     - ss_cold
     - 0.180 V
     - 0.180 V
   * - Headroom (R4)
     - largest sink current error
     - 2 %
     - ss_cold
     - 0.65 %
     - 1.35 %
   * - Current (R8)
     - supply current, IBIAS included
     - at most 280 uA
     - tt
     - 276.3 uA
     - 3.7 uA
   * - Recovery (R8)
     - tail current within 3 % after the ENCLK edge
     - under 30 ns
     - sf_hot
     - 30.3 ns
     - -0.3 ns, missed
   * - S11 (R1)
     - largest from 300 to 330 MHz, every code
     - under -11 dB
     - fs_hot, sf_hot
     - -12.42 dB
     - 1.42 dB

Every budget but the recovery is met. The tail currents at sf_hot take 30.3 ns to
settle within 3 %, where commit 2548198 read at most 26.7 ns (fs_hot). This is a
listed miss (design review, row W4), because the enable row's envelope settles sooner
than the tails. The check prints NO on that row, so ``make sizing-check`` ends with an
error after it has written its report.

Of the budgets that are met, the supply current and S11 have the least margin. The
supply current at tt rose from 272.7 uA on commit be0ca51 to 276.3 uA, of which 3.3 uA
is the replica's two more units, and ff_hot now reads 280.6 uA, over the figure that
the budget holds at tt. S11 is worst at the hot corners with res high, where RSH is at
its highest. The smallest step is far above the specification's 0.1 dB at every
corner.

.. list-table:: Every corner (make sizing-check on commit 5df66b7)
   :header-rows: 1

   * - Corner
     - Gain 111, 011, 001, 000 (dB)
     - Span (dB)
     - S11 (dB)
     - Supply (uA)
     - Sink margin (V)
     - Current error
   * - ff_cold
     - 51.24, 31.06, 14.39, 0.85
     - 50.39
     - -13.24
     - 273.1
     - 0.242
     - 1.95 %
   * - ff_hot
     - 35.49, 13.73, -3.03, -16.38
     - 51.87
     - -19.61
     - 280.6
     - 0.328
     - 5.21 %
   * - fs_cold
     - 45.22, 22.31, 4.87, -8.97
     - 54.20
     - -22.10
     - 275.1
     - 0.225
     - 2.29 %
   * - fs_hot
     - 40.41, 20.56, 4.07, -9.39
     - 49.80
     - -12.42
     - 276.0
     - 0.202
     - 2.92 %
   * - sf_cold
     - 45.98, 33.12, 21.41, 10.86
     - 35.11
     - -22.11
     - 276.6
     - 0.309
     - 3.10 %
   * - sf_hot
     - 41.55, 27.85, 15.18, 3.89
     - 37.66
     - -12.43
     - 277.7
     - 0.280
     - 3.82 %
   * - ss_cold
     - 50.59, 39.37, 28.42, 18.16
     - 32.43
     - -13.39
     - 271.0
     - 0.180
     - 0.65 %
   * - ss_hot
     - 35.17, 18.97, 5.14, -6.70
     - 41.86
     - -19.93
     - 279.3
     - 0.264
     - 4.07 %
   * - tt
     - 43.32, 25.19, 9.91, -2.84
     - 46.16
     - -15.62
     - 276.3
     - 0.258
     - 3.00 %

The DC balance of every stage is zero in these runs, which carry no mismatch.

Headroom at ss_cold
~~~~~~~~~~~~~~~~~~~

At ss_cold the outputs sit at 0.934 to 0.936 V and VB1 at 0.935 V, and the pairs'
sources at 0.23 to 0.25 V. With the loads scaled by the cold drift of 1.17 (the drift
runs below) the outputs fall to 0.893 to 0.894 V. Every tail switch works in its
linear region, as a switch should, so its VDS - VDSAT is negative (-0.14 to -0.13 V).
Its drop is what it costs the sink.

.. list-table:: One half of each stage at ss_cold
   :header-rows: 1

   * - Stage
     - Sink current
     - Sink VDS - VDSAT
     - The same with the cold drift
     - Switch drop
   * - 1
     - 53.68 uA
     - 0.198 V
     - 0.163 V
     - 8.0 mV
   * - 2
     - 30.10 uA
     - 0.187 V
     - 0.153 V
     - 8.5 mV
   * - 3
     - 13.34 uA
     - 0.180 V
     - 0.145 V
     - 3.5 mV
   * - 4
     - 13.35 uA
     - 0.180 V
     - 0.146 V
     - 3.6 mV
   * - 5
     - 16.70 uA
     - 0.183 V
     - 0.149 V
     - 4.5 mV
   * - VB1 replica
     - 6.69 uA
     - 0.189 V
     - 0.153 V
     - 1.9 mV

Recovery after the ENCLK edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The enable deck starts from the operating point with ENCLK low, raises ENCLK in 1 ns
at 5 ns and runs to 105 ns at a 50 ps step. The sinks' drains rise from 0 V at the
edge and kick VBN up by about 50 mV, so the tails overshoot to 672 to 741 uA, and
the six diodes discharge VBN. The recovery is the time from the edge until the sum
of the tail currents stays within the band of its value with ENCLK held high.

.. list-table:: Recovery (make sizing-check on commit 5df66b7)
   :header-rows: 1

   * - Corner
     - Within 3 %
     - Within 1 %
   * - ff_cold
     - 24.4 ns
     - 29.9 ns
   * - ff_hot
     - 27.6 ns
     - 32.8 ns
   * - fs_cold
     - 21.7 ns
     - 25.1 ns
   * - fs_hot
     - 29.6 ns
     - 34.4 ns
   * - sf_cold
     - 21.1 ns
     - 24.6 ns
   * - sf_hot
     - 30.3 ns
     - 37.2 ns
   * - ss_cold
     - 23.5 ns
     - 28.1 ns
   * - ss_hot
     - 26.9 ns
     - 30.0 ns
   * - tt
     - 24.1 ns
     - 27.7 ns

With stage 1's reference gate behind its own RB and capacitor and the replica's new
load, the recovery to 3 % is 1.1 to 3.7 ns longer at every corner than on commit
2548198, most at sf_hot, which now misses the budget. The recovery to 1 %, which has
no budget of its own, now takes at most 37.2 ns (sf_hot), where it took up to 47.9 ns
(ff_cold). It is shorter at tt, ss_hot and the four cold corners, and longer at
ff_hot, fs_hot and sf_hot.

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

.. list-table:: With the load drift (make sizing-check on commit 5df66b7)
   :header-rows: 1

   * - Corner
     - Drift
     - Gain 111, plain and drifted (dB)
     - Span, plain and drifted (dB)
     - Least step, drifted (dB)
   * - ss_cold
     - 1.17
     - 50.59, 52.15
     - 32.43, 27.19
     - 8.94
   * - sf_cold
     - 1.17
     - 45.97, 48.45
     - 35.11, 31.75
     - 9.93
   * - ff_cold
     - 1.17
     - 51.24, 52.86
     - 50.39, 47.11
     - 13.19
   * - fs_cold
     - 1.17
     - 45.22, 47.59
     - 54.20, 53.16
     - 13.88
   * - ff_hot
     - 0.86
     - 35.49, 32.61
     - 51.86, 51.67
     - 13.16
   * - ss_hot
     - 0.86
     - 35.17, 32.30
     - 41.86, 42.23
     - 11.74
   * - sf_hot
     - 0.86
     - 41.55, 39.44
     - 37.66, 39.78
     - 11.56
   * - fs_hot
     - 0.86
     - 40.41, 38.43
     - 49.80, 50.77
     - 13.43

The drift costs 2.9 dB of gain at ff_hot, which leaves 32.61 dB, 4.6 dB over the
specification's 28 dB before mismatch. The cold drift lowers the common mode, which
weakens the ladders, so the span at ss_cold falls to 27.19 dB, still over 23 dB. At
ss_cold with the drift every sink keeps 0.145 V or more of saturation margin and
every current is within 1.2 % of design.

Mismatch
--------

``make sizing-mismatch`` runs the chain over 40 mismatch samples (seeds 1 to 40, the
kit's mismatch drawn with ``.options seed``) at tt, at ff_hot and ss_hot with the loads
scaled by the hot drift of 0.86, where the gain is least, and at ss_cold with the cold
drift of 1.17, where the span and the steps are least. It runs outside ``make test``.
Its report, doc/sizing/mismatch.txt, and the figures below are from
``make sizing-mismatch`` on commit 5df66b7.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_hot, drift 0.86
     - ss_hot, drift 0.86
     - ss_cold, drift 1.17
     - Limit
   * - Supply current, mean and sigma
     - 276.3 uA, 5.2 uA
     - 281.8 uA, 4.8 uA
     - 280.5 uA, 4.7 uA
     - 267.9 uA, 5.6 uA
     -
   * - Supply current, largest
     - 290.1 uA
     - 294.3 uA
     - 292.8 uA
     - 282.6 uA
     - 300 uA
   * - DC balance, largest of any stage
     - 24.4 mV
     - 17.3 mV
     - 17.2 mV
     - 33.5 mV
     - 50 mV
   * - Gain at code 111, least
     - 41.15 dB
     - 30.57 dB
     - 30.26 dB
     - 49.85 dB
     - 28 dB
   * - Span, least
     - 45.33 dB
     - 51.19 dB
     - 41.61 dB
     - 25.56 dB
     - 20 dB
   * - Least step
     - 12.55 dB
     - 13.06 dB
     - 11.60 dB
     - 8.15 dB
     - 0.1 dB

Commit 9898a69 added the reference gate's RB and capacitor, five devices that draw the
kit's mismatch, and made the replica's load one instance of four segments. A seed
therefore no longer draws the sample it drew on commit 2548198 (the largest supply
current moved from seed 31 to seed 10), and the two runs compare as separate sets of
40 samples. The supply current's sigma is 1.9 % at tt. Its largest sample lies 9.9 uA
under the row at tt and 5.8 uA under it at ff_hot. With the hot drift and mismatch
together the gain keeps 2.26 dB over the specification's 28 dB, least at ss_hot and
0.62 dB less than on commit 2548198. The span keeps 5.56 dB over 20 dB at ss_cold with
the cold drift, 1.52 dB more than on commit 2548198. These samples carry 20 fF of
wiring a node, and the review of the sized design (case S1 of the project's design
review) shows the gain at 315 MHz falling by about 3.2 dB for each 10 fF more, so the
margins hold only if the extracted node capacitance stays near that budget.

Noise
-----

The check's noise deck runs ``.noise`` on the sized chain at 315 MHz, code 111, with
the source resistor noiseless. The kit leaves the loads' thermal noise out (R10), so
the figure reads low by that part.

.. list-table:: Noise of the sized chain (make sizing-check on commit 5df66b7)
   :header-rows: 1

   * - Corner
     - NF from .noise
     - Stage 2 over stage 1
     - Stage 3 over stage 1
   * - ff_hot
     - 25.12 dB
     - 0.310
     - 0.087
   * - tt
     - 22.51 dB
     - 0.187
     - 0.036

With the res_xhigh_po loads replaced by ideal resistors of the kit's value, which
carry thermal noise and keep the gain within 0.3 dB, the chain reads 23.05 dB at tt
and 25.81 dB at ff_hot (benches/probes/sizing_review, ``noise_loads.py tt`` and
``noise_loads.py ff_hot``, on the sizes of commit 31fa67b), 0.54 and 0.69 dB above
the figures from .noise alone.

The shares are each stage's output noise power over that of stage 1's devices. The
split of current between stages 1 and 2 moves the noise figure little. The same
noise and chain decks on the sizes of commit 8e822f8, with 133.3 uA in stage 1 at
gm/ID 22 /V and 26.7 uA in stage 2, read 22.80 dB at tt and 25.98 dB at ff_hot, with
stage 2 at 0.43 and 0.74 of stage 1, and 34.06 dB of gain at ff_hot. At ff_hot
stage 1's gain falls to 8.0 dB, so stage 2 still adds 0.31 of stage 1's noise there.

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
lowest figure that the other rows allow, 22.51 dB from .noise at tt in the check above.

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

The sizer takes 20 fF of wiring on every output. Once the stage cells are drawn,
``make node-capacitance`` extracts stage1 to stage5 with ``signoff extract
signoff/stages.toml`` and runs ``python3 -m alnrfcells.nodecap``, which reads the flat
netlists in build/extracted with the sizes and the gm/ID table and writes
xschem/rf_vga/node_capacitance.toml at ff_hot. The file is committed and read back by
``alnrfcells.nodecap.read``.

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
capacitor value that is not a number. No stage cell has been extracted yet, so the
file has not been written and no figure is given here. tests/test_nodecap.py reads
the extracted split pair of the edge sizes and hand-made netlists in
tests/cases/nodecap.

Node capacitance
----------------

Until the stages are extracted, the sizer assumes 20 fF of wiring on every stage
output. Given the node capacitance file of the extracted stages, with ``--capacitance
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

The current plan holds the check's budgets only up to about 24 fF a side. ``--plan``
takes a plan of the resize study instead, and ``--plan auto`` picks one by the stage
with the most capacitance to ground, the coupling counted twice. Beyond 44 fF no plan
is known to hold, and ``--plan auto`` fails.

.. list-table:: Plans of the resize study
   :header-rows: 1

   * - Plan
     - Node capacitance
     - Sink units a half, stages 1 to 5
     - Changes from the current plan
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

The 0.25 V drop is the top of the range that the headroom allows, and raises the gain of
the stages that sit near their load's limit. The figures of this section are from
``benches/probes/sizing_review/resize.py`` on commit 695323b, whose options change one
part of a plan. With its later pairs at 0.15 um, which the hand model prefers,
resize40 at 40 fF reads 32.50 dB at ff_hot against 33.77 dB (``--pair-length 0.15``),
because their output conductance in the chain lies 20 to 25 % over the table's. With
stage 1 at 0.15 um, resize30 at 30 fF reads 31.08 dB with the hot drift and 22.86 dB
of noise figure at tt, against 31.53 and 22.51 dB (``--first-length 0.15``). With its
ladders at 0.5 um, resize40 at 40 fF reads 29.85 dB with the hot drift, under the
budget (``--ladder-length 0.5``).

Besides the rows of the Budgets section, the check holds the least gain of the four hot
corners with the hot drift at 30.04 dB, that is 28 dB and the 2.04 dB that 40 mismatch
samples took at ss_hot with the drift (section Mismatch), and the span at ss_cold with
the cold drift at 23 dB.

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

Four stages
-----------

Four stages do not hold the budgets with their margins. benches/probes/four_stages.py
sizes a chain without stage 4, with five mirrors (2 uA a unit), 56, 28, 20 and 24 uA
a half in stages 1, 2, 3 and 5 and 270 uA in all. Run on commit 0a8ac19, it reads
31.54 dB at ff_hot, 0.54 dB over the budget where five stages keep 4.49 dB, and
25.21 dB of span at ss_cold. The hot drift, which costs the five-stage chain 2.9 dB,
was not run on it, and would leave it near 28.6 dB with nothing for mismatch.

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

tests/test_sizing.py holds the committed sizes equal to those of the build's table,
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

Three tests are strict expected failures: the recovery to 3 % at sf_hot, which reads
30.3 ns against 30 ns (design review, row W4), stage 2's share of the noise at ff_hot
(0.31, over a fifth), and the gain at ff_hot with 40 fF of wiring a node, which falls
under 31 dB (design review, row S1).
