Design review
=============

rf_vga is the 315 MHz low-noise variable-gain amplifier at the front of an OOK
wake-up receiver. It is a DC-coupled cascade of five differential common-source
stages, each with res_xhigh_po loads, a split tail closed by a MIM capacitor and a
switched-PMOS gain ladder, and it is assembled only from the library's SKY130
primitives.

This document keeps every finding against the plan with its fix and the test or run
that will show it. Rows R1 to R11 are the findings of the design review of the plan,
and the figures in them are that review's own. Rows I7-1 to I7-3 are the three cases
of a second review of the plan, each probed with a short ngspice deck in
benches/probes, and every figure in them names its deck. Rows P2-1 to P2-6 came up
while the primitives were built, and rows S1 to S4 are the findings of a review of
the sized design of part 3. Rows N1 to N5 came up while the schematic was drawn, rows
V1 to V8 are the findings of a review of the schematic, and rows W1 to W8 those of a
review of its repair. Rows L1 to L8 came up with the stage cells, and rows X1 to X6
are the findings of a review of the resize. A test or run that belongs to a later
part of the work names that part, numbered as in the architecture, section Order of
work.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - RSH was returned to VB1, so the VB1 decoupling capacitor sat in series with
       the termination and S11 reached -7.7 dB at the worst corner.
     - high
     - RSH goes from RFIN to VSS. The input gate is coupled through CC of at least
       4 pF and biased from VB1 through RB of at least 20 kohm, and the S11 budget
       includes the CC branch.
     - spec:s11 on the schematic (part 4), and spec:s11 after the amplifier's
       layout at every corner (part 5).
   * - R2
     - The ladder's PMOS on-resistance grows about 2.3 times at ss_cold and 1.4
       times at sf_cold, so a ladder sized at tt leaves far too little span at the
       cold corners.
     - high
     - The ladders are sized at ss_cold with 3 dB of margin, which puts the span
       near 35 to 40 dB at tt. Every step must be positive at every corner.
     - The span and steps at every corner in ``make sizing-check`` (part 3), held
       by tests/test_sizecheck.py: 32.46 dB at ss_cold, every step positive.
       spec:span and
       spec:monotonic after the layout (part 5), spec:span_mc and
       spec:monotonic_mc (part 6).
   * - R3
     - The first gain budget took too high a gm/ID at 85 C and left out the
       output conductance and the node capacitance, so a four-stage chain fell
       short of 28 dB at ff_hot.
     - high
     - Every gain budget is taken at ff_hot with res low, counting gds, the kit's
       capacitances and 15 to 20 fF of wiring a node. Five stages are kept, and
       the margin before mismatch is 3 dB. I7-1 raises the budget further.
     - The gain at ff_hot in ``make sizing-check`` (part 3), held by
       tests/test_sizecheck.py: 35.45 dB with five stages. spec:gain_max after
       the layout (part 5), spec:gain_max_mc (part 6).
   * - R4
     - At ss_cold the lvt pairs need 0.57 to 0.70 V of VGS while the outputs fall
       to about 0.84 V, which left the sink and the switch of stages 2 to 4 with
       too little voltage.
     - high
     - Headroom is budgeted at ss_cold. The nominal load drop is 0.2 to 0.25 V,
       the sinks are sized for a saturation voltage of 0.1 V there, and the diode
       branch carries a replica switch.
     - The sinks' VDS less VDSAT and current error at ss_cold in ``make
       sizing-check`` (part 3), held by tests/test_sizecheck.py. Every
       row at ss_cold after the layout (part 5).
   * - R5
     - The nf row cannot pass at 300 uA, and a third less input width barely moves
       the gain at a fixed tail current, so input_pair_shrunk cannot fail the rows
       named for it.
     - high
     - The fault keeps its entries. Once the amplifier is signed off, its worst nf
       and gain_max become held goals (nf_held, gain_held) with a tolerance of half
       the fault's measured effect. An entry that nothing can catch without
       narrowing a margin stays in as a listed miss.
     - The fault on the schematic, with the figures it moved recorded in this
       document (part 4). The faults check against the held goals (part 6).
   * - R6
     - A shorted load segment raises one output, which gives the ladder more gate
       drive, so the span moves by less than its own margin and
       load_segment_shorted cannot fail it.
     - high
     - A dc_balance row (50 mV on the DC difference of every stage's outputs) is
       added, which the short breaks, and the stage outputs are labelled in the
       top cell. The span entry stays.
     - The fault on the schematic (part 4). spec:dc_balance after the layout
       (part 5), spec:dc_balance_mc and the fault on the layout (part 6).
   * - R7
     - An interleaved pair with a common source joins both sources at every A-B
       boundary and shorts C_J. Each stage then has DC differential gain, and a
       one-sigma offset in stage 1 reaches the output as about 1.6 V.
     - medium
     - A split-source form of the pair keeps the sources apart with a diffusion
       break and dummies between the A and B groups.
     - LVS of pair_split_s, pair_split_m and pair_split_l, and spec:pair_offset on
       them, in the signoff run of the primitives configuration (part 1). Both
       passed in that run of .ci/run, the worst offset of the six pair cells
       being 26.3 uV at fs_cold.
   * - R8
     - With the switch under the sink, the sink sources float high while
       disabled, and their fall at the ENCLK edge pulls charge from VBN that only
       IBIAS restores.
     - medium
     - The switch sits between the pair's source and the sink's drain, the diode
       branch has a replica switch, and VBN has no decoupling. The VBN recovery is
       the first item of the settling budget, and the nominal total is held near
       275 uA for the mirror spread.
     - The tail recovery after the ENCLK edge (27.7 ns at sf_hot) and the
       supply current in ``make sizing-check`` (part 3), held by
       tests/test_sizecheck.py. spec:settle on the schematic (part 4) and after
       the layout (part 5). spec:settle_mc and spec:idd_on_mc (part 6).
   * - R9
     - One enable run of a layout-sized proxy took 83 s, so the enable runs alone
       would have used more than half of what CI allows.
     - high
     - The enable bench starts from the operating point with ENCLK low, with the
       edge at 5 ns and a 360 ns window. A table of core-minutes per check is
       kept, and the whole must stay under 100 core-minutes.
     - The core-minute table of the CI budget, measured with signoff run on the
       extracted netlist (part 5), and the CI run time of every submission.
   * - R10
     - ngspice gives the res_xhigh_po body neither its temperature coefficient
       nor thermal noise, so the corners miss the loads' drift (-14 % at 85 C,
       +17 % at -40 C) and .noise leaves the loads out.
     - medium
     - The gain margin must cover the drift, and the sizing study reports the
       gain with and without it (I7-1 sets how it is applied). The datasheet
       gives NF from .noise and, beside it, with the loads' noise added by hand.
     - The gain and span with the drift applied in ``make sizing-check`` (part 3),
       held by tests/test_sizecheck.py. tests/test_noise_bound.py, where the split
       pair's noise-bound deck with its loads and RB replaced by ideal resistors of
       the same values must give by .noise alone the figure that the kit's deck
       gives with the body noise added by hand, within 0.1 dB.
   * - R11
     - A generator call with a bad parameter wrote no GDS while Magic still
       exited 0.
     - low
     - The device step fails unless the GDS it asked for exists and is new.
     - tests/test_devices.py, where a parameter that passes the Python checks but
       makes Magic's generator fail leaves no GDS and fails the step.
   * - I7-1
     - On silicon the loads fall 14 % at 85 C, which ngspice does not show. On
       the proxy chain at ff_hot this costs 3.2 dB of 32.3 dB (0.58 dB in a
       middle stage), more than the 3 dB margin before mismatch, and no run after
       layout applies it (load_drift.spice).
     - high
     - The ff_hot budget is raised to cover drift and mismatch, and a drift check
       holds the extracted amplifier to the gain, span and step limits (Changes to
       the plan).
     - The sizing study with the drift applied (part 3). The gain_drift check on
       the extracted netlist (part 5), with its mismatch samples (part 6).
   * - I7-2
     - At ff_cold the proxy chain has 48.6 dB, and the enable bench's -50 dBm
       compresses it by 1.6 dB, so only 81 % of a gain error reaches the
       envelope and settle_ns reads early by about 0.2 time constants
       (enable_limiting.spice).
     - low
     - The enable bench drives -75 dBm, takes the fundamental over each carrier
       period as the envelope, and checks its settled gain against the ac bench
       (Changes to the plan).
     - The enable bench on the schematic (part 4). spec:settle after the layout
       (part 5).
   * - I7-3
     - At code 000 and ss_cold a tail error moves a stage's gain 2.9 times as
       much as at code 111, so the 1 dB band needs the tails within 1.0 % rather
       than 2.9 %, about one time constant later (settle_low_gain_code.spice).
       The settle row is measured at code 111 only.
     - medium
     - The enable bench runs at codes 111 and 000, settle_ns is the larger, and
       the settling budget is taken at code 000 (Changes to the plan).
     - The enable bench at both codes on the schematic (part 4). spec:settle
       after the layout (part 5), spec:settle_mc (part 6).

Probes of the second review
---------------------------

Each deck loads the kit's combined models with the process section written out and
the res and cap cards of the corner put in its place, as signoff does, and runs with
one thread. The decks print ``name = value`` lines and were run with
``ngspice -b``, each in its own folder.

The sizing study has not been run, so the three decks share a proxy of the
amplifier sized to the first-cut budget of the architecture, section Budgets. It
draws 260 uA in its tails. Every stage has ideal split sinks joined by 1 pF, 15 fF
of wiring on each output, a ladder of three pfet_01v8_lvt segments (0.42, 0.84 and
1.68 um wide, L 0.35 um) and the next stage's gates as its load. The loads are ideal
resistors scaled by the sheet resistance of the res corner (0.85 at res low, 1.15 at
res high), because the kit's res_xhigh_po does not move with temperature in ngspice
anyway. Gains are taken from the input gate. The shunt match in front would add
about 1 dB.

.. list-table:: Proxy stages
   :header-rows: 1

   * - Stage
     - Pair, each side (nfet_01v8_lvt, L 0.15 um)
     - Tail, each side
     - Load at nominal res
     - Other load
   * - 1
     - 16 fingers of 4 um
     - 55 uA
     - 4.12 kohm
     - input on one gate
   * - 2 to 4
     - 4 fingers of 4 um
     - 17.5 uA
     - 12.8 kohm
     -
   * - 5
     - 4 fingers of 4 um
     - 22.5 uA
     - 9.76 kohm
     - 50 fF on each output

Not run: a mismatch sample, the input network, the tail switches and mirrors, and
the enable transient of a whole amplifier. The proxy is not the sized design, so its
figures show the size of each effect and not the amplifier's final values.

Case 1, load drift at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck benches/probes/load_drift.spice, ff_hot (ff, res and cap low, 85 C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - sky130_fd_pr__res_xhigh_po_0p35 segment (l 2 um) at -40, 27 and 85 C
     - 12.357, 12.362 and 12.348 kohm
   * - ideal resistor with the segment card's own coefficients (tc1 -2.32e-3/K,
       tc2 2.7e-6/K^2, res low), relative to 27 C
     - +16.8 % at -40 C, -12.5 % at 85 C
   * - sw_sky130_fd_pr__res_xhigh_po_rs after ``.param`` of 1462 written after the
       models
     - 1700 (the card's value)
   * - stage-2 device at 17.5 uA
     - gm 335 uS, gds 28.9 uS, gm/ID 19.1 /V
   * - gain with the loads at the corner value (chain, stage 1, 2, 5)
     - 32.3, 7.65, 6.29, 5.71 dB
   * - gain with the loads 12.5 % low
     - 29.5 dB (-2.8 dB)
   * - gain with the loads 14 % low (chain, stage 1, 2, 5)
     - 29.1 dB (-3.2), -0.84, -0.58, -0.57 dB

The case holds. The probe gives the claimed 0.6 dB a stage and 3 dB in all, and the
drift alone takes the whole 3 dB margin that the plan keeps before mismatch. With
the case's mismatch allowance of 1.6 dB, which was not simulated here, signoff would
read about 30.7 dB on this proxy while silicon would give about 27.5 dB. No run
after layout applies the drift.

Case 2, enable level at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck benches/probes/enable_limiting.spice, ff_cold (ff, res and cap high, -40 C),
with one run at ff_hot for the gain ratio. The carrier's fundamental is taken from
sine and cosine integrals over 12 whole periods from 62 ns. An input of 1 mV peak at
the gate stands for -50 dBm and 56 uV for -75 dBm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - gm/ID of the stage-2 device at 17.5 uA, -40 and 85 C
     - 27.2 and 19.1 /V
   * - small-signal gain at ff_hot and ff_cold (chain, stage 2)
     - 32.3 and 48.6 dB, 6.28 and 9.46 dB
   * - chain gain at -50 dBm, ff_cold
     - 47.0 dB, 1.57 dB below small signal, with 94 mV peak across the stage-5
       gates
   * - stage 5 alone with 100 mV peak across its gates
     - 7.36 dB against 9.07 dB small signal (-1.72 dB)
   * - effect of all tails 6 % low, small signal
     - -1.67 dB
   * - effect of all tails 6 % low, at -50 dBm
     - -1.35 dB (81 %)
   * - at -75 dBm, compression and effect of tails 6 % low
     - 0.006 dB and -1.665 dB

The case holds in part. gm/ID rises by 1.43 times from 85 C to -40 C, near the
claimed 20 to 30 /V, and -50 dBm is not small signal at ff_cold. The compression is
1.6 dB rather than nearly 4 dB, because the real pair is less steep than a tanh of
2/(gm/ID), and a gain error reaches the envelope at 81 % rather than halved. The
envelope then enters the 1 dB band when the small-signal gain is 1.24 dB off, which
for an exponential recovery reads early by 0.21 time constants (6 ns at 30 ns), not
20 ns. The input network and the cold drift of the loads would raise the level, and
the fix costs nothing, so it is taken.

Case 3, settling at code 000
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Deck benches/probes/settle_low_gain_code.spice, ss_cold (ss, res and cap high,
-40 C). The segment has its gate at 0 V, its n-well at 1.2 V and 1 mV across it. The
stage under test is driven at the previous stage's common mode and loaded by an
identical stage. A load of 20.6 kohm drops 0.36 V, which puts the outputs at the
0.84 V of the architecture. A load of 16.6 kohm puts them at 0.91 V, the level that
ngspice gives at ss_cold for a 0.25 V nominal drop without the cold drift.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - segment (0.42 um by 0.35 um) at 0.84 and 0.8436 V
     - 75.46 and 73.77 kohm (-2.24 %), threshold magnitude 0.591 V

.. list-table:: Stage gain at 315 MHz and its change for tails 1 % low
   :header-rows: 1

   * - Code
     - Gain, 0.84 V
     - Change, 0.84 V
     - Gain, 0.91 V
     - Change, 0.91 V
   * - 111
     - 9.86 dB
     - -0.068 dB
     - 9.69 dB
     - -0.068 dB
   * - 011
     - 9.36 dB
     - -0.091 dB
     - 8.73 dB
     - -0.089 dB
   * - 001
     - 7.80 dB
     - -0.138 dB
     - 6.24 dB
     - -0.125 dB
   * - 000
     - 4.50 dB
     - -0.195 dB
     - 2.03 dB
     - -0.158 dB

The case holds and is worse than stated. The segment's threshold is near 0.59 V
rather than 0.5 V, so the 3.6 mV from a 1 % tail error lowers the segment by 2.2 %,
and code 000 is 2.9 times as sensitive as code 111 at 0.84 V (2.3 times at 0.91 V).
Over five stages, code 111 gives 0.34 dB for each percent of tail error, which
matches the factor of four of the architecture, and code 000 gives 0.98 dB. The 1 dB
band therefore needs the tails within 1.0 % (1.3 % at 0.91 V) instead of 2.9 %. For
an exponential recovery this is 1.05 time constants later, 32 ns at 30 ns. The
ladder here costs 5.4 dB a stage at code 000, close to the plan's sizing at ss_cold.

Changes to the plan
-------------------

The rules below apply to the parts that build the amplifier. None of them eases a
limit of the specification.

Gain budget at ff_hot (I7-1, sizing study, part 3)
   The chain is sized so that gain_max_db at ff_hot (res low) is at least 28 dB in
   the worst of 40 mismatch samples with every res_xhigh_po body scaled by its
   silicon drift at 85 C (0.86). Without drift and mismatch this is about 33 dB,
   which replaces the 31 dB of the architecture, section Budgets. The study also
   reports the gain, the span and the smallest step at the -40 C corners with the
   bodies scaled by 1.17.

Applying the drift (I7-1, C1, parts 3 and 5)
   A constant ``.param`` of sw_sky130_fd_pr__res_xhigh_po_rs written after the
   models is ignored by ngspice (load_drift.spice), while an override in the kit's
   own form, with its random term kept, takes effect. The drift is therefore
   written as that expression scaled by the factor, for example
   ``{0.86*(2000.0+corner_factor*-300.0)} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)``
   for res_xhigh_po, and likewise for res_high_po. Every run that applies it first
   measures one long reference segment and stops unless its resistance is the
   nominal value times the res corner's factor times the drift, within 1 %. A
   long segment is used because the heads are not scaled.

Drift check after layout (I7-1, part 5, samples in part 6)
   A row of the project's configuration, gain_drift, runs the ac bench on the
   extracted netlist with the bodies scaled by 0.86 at the four 85 C corners and
   by 1.17 at the four -40 C corners, and with 40 mismatch samples at ff_hot. It
   holds gain_max_db to at least 28 dB, span_db to at least 20 dB and step_min_db to
   at least 0.1 dB, the limits of the specification.

Enable bench level and envelope (I7-2, C3, C4, part 4)
   The enable bench drives -75 dBm, that is 112.4 uV of source EMF and 56.2 uV
   available. Its envelope is the amplitude of the carrier's fundamental over each
   whole period, from a least-squares fit of offset, slope, cosine and sine, so
   the outputs' DC recovery is not read as carrier, and each value is stamped at
   the end of its period. The same deck then sets ENCLK high, finds the operating
   point and runs ac at 315 MHz, so the comparison uses the same mismatch sample.
   The settled gain (final envelope over 56.2 uV) must agree with that ac gain
   within 0.2 dB, or the bench prints no figure and the settle row fails.

Settling codes (I7-3, C2, part 4)
   The enable bench runs at codes 111 and 000 at every corner of the settle row,
   and settle_ns is the larger of the two. Code 000 bounds 011 and 001, whose
   sensitivity lies between (settle_low_gain_code.spice). The settling budget of
   the architecture, section Budgets, is taken at code 000 and ss_cold, where the
   tails must be within 1 % of their final value when the envelope enters the 1 dB
   band. Both codes run in every settle_mc sample only when the core-minute table,
   measured with one extracted enable run at a 50 ps step, shows the whole CI run
   under 100 core-minutes. Otherwise the code-000 samples run outside CI with the
   crossings (part 6), and the table records the choice.

Headroom with the cold drift (C5, parts 3 and 5)
   At ss_cold the load drop is taken as 1.35 times nominal (res high and the
   +17 % drift), and every sink and switch must stay in saturation there. The
   project's configuration adds rows at ss_cold with the loads scaled by 1.17 for
   the supply bench (dc_balance and a printed saturation margin of every sink)
   and for the enable bench at both codes, held to the specification's limits.

Review of the changes
---------------------

The changes above were given, with the specification and the architecture, to one
reviewer who had no part in them. The reviewer worked concrete cases by hand and
with four ngspice probes on the combined models (a long res_xhigh_po segment under
each form of override, a mismatch sample with the instance order changed, a
three-stage chain with a full enable transient and a post script, and a
res_high_po segment over temperature). The amplifier, its extracted netlist and
any Monte Carlo run of a chain were not run. Each finding has been taken into the
rules above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A constant override of the res_xhigh_po sheet parameter leaves a
       17.3 um segment at 25.6 kohm at ff with no warning, and the proposed 1 %
       check compared only runs with and without the drift, so a dropped corner
       or drift would pass unseen.
     - high
     - The drift is applied in the kit's expression form, and the guard checks
       the absolute value of a long reference segment against nominal, corner
       and drift within 1 %.
     - A test of the guard in the sizing study (part 3) that reads 1.000, 0.850,
       1.150, 0.731 and 1.346 at tt, ff_hot, ss_cold, ff_hot with drift and
       ss_cold with drift, and stops a run given a constant override.
   * - C2
     - At about 100 s an enable run on the layout-sized proxy (50 ps step), both
       codes at 9 corners and 40 samples come to about 163 core-minutes, over
       the 100 of the budget and the 120 that 60 minutes on 2 cores hold.
     - high
     - Code 000 runs at every corner, and in the samples only where the measured
       table leaves room. The table is measured before the bench is adopted.
     - The core-minute table of the CI budget, measured with signoff run on the
       extracted netlist (part 5).
   * - C3
     - A plain sine and cosine envelope reads a DC ramp as carrier (3.1 mV at
       9.5 ns, 4 uV at 40 ns against a code-000 band of about 2.3 uV), which
       moved settle_ns from 7.7 to 20.4 ns in the probe chain. Stamping each
       period at its start reads up to 3.2 ns early.
     - medium
     - Fit offset, slope, cosine and sine over each period, and stamp at the
       period's end.
     - A test of the post script with an RC-enveloped burst on a 10 mV DC
       exponential (10 ns), within one period of the analytic time (part 4).
   * - C4
     - A separate ac deck with one more kit device draws another mismatch sample
       (25 749 against 25 624 ohm for the same seed), and a gain taken over
       v(RFIN) instead of half the EMF is off by up to 2.4 dB at S11 of -10 dB.
     - medium
     - The ac point runs in the enable deck after the transient, the gain is
       taken over half the EMF, and a missing figure fails the row.
     - A test in which a reordered bench agrees within 0.2 dB and a -50 dBm run
       fails (part 4).
   * - C5
     - With res high and the +17 % drift at ss_cold, a 0.25 V load drop becomes
       0.34 V, the sources of stages 2 to 5 fall to 0.10 to 0.20 V, and a sink
       out of saturation gives each stage DC differential gain, which threatens
       dc_balance and settling. The changes applied the drift to the ac bench
       only.
     - medium
     - Headroom at 1.35 times the nominal drop, and rows at ss_cold with the
       drift for the supply and enable benches.
     - The operating-point table of the sizing study at ss_cold with the drift
       (part 3), and those rows after the layout (part 5).

Findings of the primitives
--------------------------

Building the mirror, the segmented resistor array and the MIM array (part 2) turned
up the points below. None of them fails a row of the primitives, and none changes a
limit. Each is left to the part that sizes or assembles the amplifier, and that
part's run covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - P2-1
     - The replica switch of mirror_m (nfet_01v8_lvt, 4 um, gate at VDD) has its
       source at the diode's drain, so its gate drive is small. At 10 uA it drops
       0.166 V at tt, 0.308 V at ss and -40 C and 0.055 V at ff and 85 C, which
       leaves the diode's drain at 0.42 to 0.57 V. A tail switch of twice the
       width under a pair source at 0.2 V drops 4.4 mV, so a sink's drain sits
       near 0.2 V, and at tt the sink then gives 18.7 uA where an output held at
       the level of IN gives 20.4 uA (benches/probes/mirror_replica_drop.spice).
       The mirror testbench holds every output at the level of IN, so its
       figure does not show this.
     - high
     - The sizing study sizes the replica and the sink length so the diode's
       drain sits at the sinks' drain level at ss_cold, and counts what remains
       in the current and headroom budgets.
     - The operating-point table of the sizing study at ss_cold (part 3).
       spec:idd_on after the layout (part 5).
   * - P2-2
     - Over 40 mismatch samples at tt the ratio error of one output has a sigma
       of 6.97 % in mirror_s, 2.89 % in mirror_m and 1.39 % in mirror_l
       (worked out from the sample logs of the signoff run of the primitives
       configuration in .ci/run on 2026-12-20, by a script that signoff's own
       sigma rows have since replaced), against the 2 % that the current budget takes
       for a small, fast mirror.
     - medium
     - The sinks are sized from the gm/ID table for their share of the
       idd_on_mc row, larger than mirror_m where the recovery time allows.
     - The sizing study (part 3). spec:idd_on_mc (part 6).
   * - P2-3
     - A MIM array with a ring of dummy units holds 0.66 fF/um2 (mim_l,
       6.96 pF in 10,610 um2 in the same signoff run) against 2 fF/um2 for bare
       units, so 15 to 20 pF need 23,000 to 30,000 um2 rather than the 7,500
       to 10,000 um2 of the area budget. That is still under the 0.05 mm2
       stretch row.
     - low
     - The amplifier's capacitors are gathered in as few arrays as the floor
       plan allows, so one dummy ring serves many units.
     - The amplifier's area figure in its signoff run (part 5).
   * - P2-4
     - ngspice 45 multiplies a nested subcircuit by m only where some line
       instantiates that subcircuit with m itself, and the kit's fixed-width
       resistor subcircuits pass mult to the scalable model, so m=4 on a
       fixed-width symbol simulates as one segment.
     - medium
     - Every schematic draws resistors with the kit's scalable res_xhigh_po or
       res_high_po symbol and its width.
     - tests/test_resistors_bench.py, which holds each half of every array to
       its resistance from the kit's model equations.
   * - P2-5
     - The extracted resistors_l reads 143 ohm a half at tt against 140 ohm in
       the schematic, because the extraction adds about 5.5 ohm at each end of
       every segment, so RSH built from it is 71.6 ohm.
     - low
     - None needed for the match, whose S11 row tolerates 26 to 96 ohm. The
       amplifier's RSH is sized on the extracted value.
     - spec:s11 after the layout (part 5).
   * - P2-6
     - The switched-PMOS ladder's on-resistance moves further over the corners
       than R2 counts. ladder_m (0.5 um segments) reads 15.93 kohm at code 000
       at tt and 46.74 kohm at ss_cold with the common mode at 0.84 V, 2.93 times,
       against 2.3 times in R2. ladder_l (0.35 um) reads 2.13 times. With 13.2 kohm
       loads ladder_m leaves 3.9 dB a stage at ss_cold, 19.5 dB over five stages,
       under both the span row and the 23 dB kept at ss_cold. At sf_cold with the
       common mode at 0.95 V ladder_m reads 1.73 times its tt value, against 1.4.
       The figures are from benches/ladder.sp on the extracted netlists in
       ``signoff sim signoff/primitives.toml ladder --corner ss_cold --at cm=0.84``
       and ``--corner sf_cold --at cm=0.95``.
     - high
     - The sizing study (part 3) sizes the ladders with the ratios measured at
       each corner, weighing the shorter segments (ladder_l's 0.35 um reads 2.13
       times), and reports the span at ss_cold and sf_cold.
     - The sizing study's per-corner span table (part 3); spec:span at ss_cold
       after the layout (part 5).

Findings of the review of the sized design
------------------------------------------

The sized design of part 3 (*Sizing of rf_vga*, the generated sizes and the decks of
benches/sizing) was given, with the specification and the architecture and nothing
else of the project, to a reviewer who had no part in it. The reviewer worked
concrete cases with hand calculations and ngspice probes that reuse the check's own
runner, and made the four findings below. The probes are kept in
benches/probes/sizing_review, and each figure names the probe that gave it (run from
that folder with PDK_ROOT set). No limit and no budget was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - S1
     - Every stage's output pole sits at or below 315 MHz, so the gain there is
       set by the load and the node capacitance. At ff_hot the chain reads 47.57 dB
       at 100 MHz and 35.45 dB at 315 MHz (``acsweep.py ff_hot``). The gain at code
       111 falls by about 3.2 dB for each 10 fF added to every node: 35.45, 32.04,
       28.70 and 25.48 dB at 20, 30, 40 and 50 fF (``wiring.py ff_hot 1 W``), and
       with 40 fF and mismatch 11 of 40 samples read under 28 dB (least 27.12 dB,
       seed 4). With the hot load drift, 30 fF gives 29.50 dB and the cold span at
       ss_cold falls to 24.42 dB. A minimum met2 line carries about 78 aF/um to the
       substrate, so 20 fF is 150 to 250 um of route, which the primitives' own
       tracks take a large part of.
     - high
     - Not fixed in part 3. The node capacitance of each stage must be budgeted
       from the extracted primitives at these sizes with a route estimate, and
       stages 3 to 5 resized for gain at 315 MHz (less load resistance with more
       current, or less capacitance from the next gate and the ladder), with the
       span at ss_cold rechecked at the same capacitance. This is the first task of
       the schematic (part 4).
     - Closed by the resize from the extracted stage cells (section Changes to the
       plan of the stage cells): ``make sizing-check`` on commit dbe1045 reads
       34.28 dB at ff_hot and 30.97 dB with the hot drift.
       tests/test_sizecheck.py, test_gain_at_ff_hot_with_40_ff_a_node, holds
       the resized design at 40 fF a node. spec:gain_max and gain_max_mc after
       the block's layout (parts 5 and 6).
   * - S2
     - The mismatch study ran only at tt and at ff_hot with the hot drift, but with
       the drift ss_hot has the least gain (32.25 dB against 32.57 dB), and no cold
       corner was sampled. Forty samples give a least gain of 30.68 dB at ss_hot
       with the hot drift and a least span of 25.34 dB and least step of 8.12 dB at
       ss_cold with the cold drift (``wiring.py ss_hot 0.86 20 SEED`` and
       ``wiring.py ss_cold 1.17 20 SEED``, seeds 1 to 40), so the margin of the gain
       over 28 dB with drift and mismatch is 2.68 dB, not 3.01 dB. With the 1.9 dB
       that mismatch takes from the span, 30 fF a node would leave about 22.5 dB at
       ss_cold, under the 23 dB budget (a sum of two measured figures, not one run).
     - medium
     - ``make sizing-mismatch`` now also runs 40 samples at ss_hot with the hot
       drift and at ss_cold with the cold drift, and its report names the least
       gain, span and step at each: 30.68 dB at ss_hot, and 25.56 dB and 8.21 dB at
       ss_cold (report of commit 75d4232).
     - ``make sizing-mismatch``, its committed report in doc/sizing, and
       *Sizing of rf_vga*, section Mismatch. spec:span_mc and gain_max_mc (part 6).
   * - S3
     - The enable row is met at -50 dBm (settle_ns 33 to 46 ns at the nine corners,
       ``envelope.py CORNER``), but there the cold corners are 3.5 to 3.9 dB
       compressed and the signal hides the chain's own enable transient: the tails
       overshoot to 653 to 727 uA, and the input gate and VB1 part by a few
       millivolts and relax through RB and CC (about 285 ns). At -70 dBm settle_ns
       reads 77.5 to 93.4 ns and at -90 dBm 112.5 ns at sf_hot
       (``envelope.py sf_hot --emf V``).
     - medium
     - Not fixed in part 3. The gate's bias time constant must be shortened or
       matched to VB1's so that both move together, and the kick on VBN reduced.
       The enable bench of part 4 drives a weak signal as well (case I7-2 already
       asks for -75 dBm).
     - spec:settle and settle_mc on the schematic (part 4), with the weak-signal
       case; the pending row of spec:settle names this case.
   * - S4
     - The sizing reported the noise figure from .noise only, without the loads'
       thermal noise that the kit leaves out. With the loads replaced by ideal
       resistors of the kit's value, which keep the gain within 0.3 dB, the chain
       reads 23.05 dB at tt and 25.81 dB at ff_hot against 22.51 and 25.12 dB
       (``noise_loads.py tt`` and ``noise_loads.py ff_hot``). Stage 2 adds 0.31 of
       stage 1's noise at ff_hot, over the fifth that the architecture keeps.
     - low
     - Both figures are now given in *Sizing of rf_vga*, section Noise. The stage-2
       share stays a listed miss, because at this current plan the gain row leaves
       no current to hold it, and the nf row stands unmet in any case.
     - tests/test_sizecheck.py, test_stage2_noise_share_at_ff_hot, a strict
       expected failure that is a listed miss. spec:nf on the schematic (part 4).

Findings of the random draw of legal sizes
------------------------------------------

A draw of random legal parameter sets at the review of the primitives, five a family
from each of the seeds 20261221 and 4471, gave 52 of 60 cells clean in DRC and 56 of 60
in LVS. The three faults below were repaired, and every failing case of the draw is a
cell of the configuration signoff/edge_sizes.toml, whose cells and refused sizes are
the fixed list tests/cases/edge_sizes.toml. Built with the layout code of commit
b6dd2cf, before the repair, the same list failed DRC on all ten of its rings and LVS
on the MIM array of the draw (``signoff run signoff/edge_sizes.toml --only drc,lvs``),
and the draw's pair and mirrors at their own lengths failed LVS with every length
5 nm long. Row D4 came up
while the configuration's schematics were written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - D1
     - A guard ring with a side at an odd multiple of 5 nm broke licon.2 (0.165
       against 0.17 um) and ct.2 (0.185 against 0.19 um) in KLayout's deck, and
       licon.2 in Magic's for one ring, in eight of ten rings of the draw. The
       contact centres of a side were snapped one by one, so a row whose centre
       fell half a grid step off had one pitch 5 nm short. Every primitive draws
       its ring with the same helper.
     - high
     - A row of cuts snaps its first centre and steps by the exact pitch from it.
       The 24 sized cells are unchanged byte for byte.
     - The eight rings of the draw and two more with both sides odd, in
       signoff/edge_sizes.toml (drc). tests/test_edge_sizes.py holds the licon and
       mcon pitch of three such rings and of a cut row at four right-hand edges.
   * - D2
     - In mim with w 4.17 um, l 2.01 um and counts (4, 3, 2) on a 3 x 3 grid,
       capacitor 2 lies in the middle row only, so its met3 bottom-plate spine was
       one trunk (0.4 um) tall against a 1 um pin box, and the B2 label at the
       box's centre fell off the metal. LVS found the port open.
     - high
     - A bottom-plate spine is stretched to the height of its pin, as the top-plate
       spines already were.
     - The array of the draw in signoff/edge_sizes.toml (lvs).
       tests/test_edge_sizes.py holds every bottom-plate label of that array on
       its met3.
   * - D3
     - The pair and the mirror with its replica switch took lengths and widths at
       odd multiples of 5 nm, which Magic's generators draw 5 nm larger. LVS read
       L 0.16 against 0.155 um and 0.43 against 0.425 um. MIM units grew by 5 nm
       too, inside LVS's 1 %.
     - medium
     - Every size that the library hands to a generator must be a multiple of
       10 nm and is refused with that reason before Magic starts, as the ladder
       and the resistor array already did. No sized cell and no size that the
       sizing module writes is refused.
     - The [[refused]] entries of tests/cases/edge_sizes.toml, each refused before
       Magic starts in tests/test_edge_sizes.py, and the draw's pair and mirrors
       at the nearest 10 nm sizes in signoff/edge_sizes.toml (drc, lvs).
   * - D4
     - The family schematics hold fewer combinations than the primitives draw. No
       mirror schematic holds an nfet_01v8_lvt mirror with one output, an
       nfet_01v8 mirror with two outputs and no switch, more than two outputs or an
       nfet_01v8 replica switch. The series array's schematic holds two segments a
       half, none holds res_generic_po, and the MIM schematics hold two or three
       capacitors. The sized amplifier's sink mirrors, bias mirror and tail array
       fall in these gaps, so their cells have no schematic for LVS yet.
     - high
     - Not fixed here. ``alnrfcells.wrappers`` refuses such a cell with the reason,
       and the schematics must be widened before the stage cells are laid out
       (part 5).
     - tests/test_wrappers.py: test_a_combination_without_a_schematic_is_refused,
       and strict expected failures for each gap and for the sized amplifier's
       primitives, which are listed misses.

Findings of the review of the repair
------------------------------------

The repair of rows D1 to D3 was given, with the specification and the architecture,
to a reviewer who had no part in it. The reviewer drew 64 random legal parameter sets,
32 from each of the seeds 7 and 2027 over every family and the whole legal range of
each function, and ran them through ``signoff run --only drc,lvs``: 62 were clean in
DRC and all 64 in LVS, and both failures were E2. Probes by reasoning and by sweep
found the rest. Every failing case below is now a cell or a refused entry of
tests/cases/edge_sizes.toml, and ``signoff run signoff/edge_sizes.toml`` after
``make views`` on commit 25615bc gave SIGNOFF PASS with 28 of 28 cells clean in DRC
and LVS.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - E1
     - signoff/edge_sizes.toml had no row of the specification, and signoff's spec
       group fails a configuration without a binding row that a bench measures, so
       the configuration could only end in SIGNOFF FAIL.
     - high
     - The edge cells have testbenches of their own (benches/edge_sizes), and
       signoff/edge_sizes.limits.toml holds the primitives' binding rows at the same
       limits. The rings have no testbench and are judged by drc and lvs.
     - ``signoff run signoff/edge_sizes.toml`` in .ci/run, and
       tests/test_edge_benches.py, which holds each deck to its family's cells and
       one figure of each kind to a second calculation.
   * - E2
     - A mirror with a length of 2.86 um or more failed m1.3ab in KLayout's deck and
       met1.3a and met1.3b in Magic's, because its dummy plates grew over 3 um wide
       and kept 0.14 um from the first source strip. The draw hit it twice (l 3.64
       and 3.39 um).
     - medium
     - A plate that would be over 3 um wide stands 0.28 um from the strip.
     - mirror_w2_l2p86_lvt and mirror_w1p96_l3p39_switch (the draw's case) in
       signoff/edge_sizes.toml (drc, lvs, and the mirror_ratio row).
   * - E3
     - A replica switch of w 0.99 um failed via.5a, because its drain track's centre
       fell half a grid step off, and the strip's met1 pad and its via1 were
       snapped apart, leaving 80 nm of met1 on one side of the cut.
     - low
     - channel_tracks takes a track's width down to a multiple of 10 nm and spreads
       the tracks evenly about the channel's axis, so every edge and centre is on
       the grid. pair_s, pair_m, pair_l and mirror_l moved by up to 10 nm, and
       their LEF views were renewed.
     - mirror_w1p98_l0p15_switch_w0p99 in signoff/edge_sizes.toml.
       tests/test_edge_sizes.py, test_tracks_lie_on_the_grid_about_the_axis, over
       widths of 1 to 8 um in 10 nm steps for two to four tracks.
   * - E4
     - A case cell named like a schematic of xschem/primitives (ladder, mim3) was
       netlisted from the family's own symbol with its default sizes.
     - low
     - ``load_cases`` refuses such a name.
     - tests/test_edge_sizes.py, test_garbled_case_file_fails.
   * - E5
     - A guard ring of five, six or seven licon rows failed m1.4 and met1.4, because
       the mcon rows were centred in the band with no met1 margin and kept 20, 10 and
       0 nm of met1 across it.
     - medium
     - Across the band the mcon rows keep 0.03 um of met1. Rings of up to four rows
       are unchanged.
     - ring_p_4x4_r5, ring_n_4x4_r6 and ring_p_1p985x2p925_r7 in
       signoff/edge_sizes.toml. tests/test_edge_sizes.py, which holds every mcon of
       such rings inside the band's met1 by 0.03 um.
   * - E6
     - A p guard ring of 30 x 30 um failed Magic's LU.2, because its test device lay
       beyond the 14.915 um that Magic counts from a tap contact. A probe placed the
       edge between 29.85 and 29.9 um for the p ring, and the same holds for the
       n ring under LU.3. Any primitive whose diffusion lies that far inside its
       ring in both directions fails in the same way.
     - medium
     - ``ring_around`` refuses contents with diffusion more than 14.85 um inside the
       ring in both x and y, and ``guard_ring`` refuses an inner box with both sides
       over 29.7 um. The 30 x 16 um ring_p_l is unchanged.
     - ring_p_29p7x29p7_r1 and ring_n_29p7x40_r1 in signoff/edge_sizes.toml, and
       two refused entries just past the limit. tests/test_edge_sizes.py with both
       orders of unequal sides, and a pair too large for its ring.

The reviewer also found that a via2 box half a grid step off in both directions
loses 5 nm of enclosure. No primitive draws such a box, so nothing was changed. The
other cases worked (MIM arrays with capacitors in one row or one unit at unit sizes
from 2 to 30 um, ``ring_around`` on contents with odd sides, cut arrays of via1,
via2 and via4 in boxes of every 5 nm width, and the refusal of sizes at odd multiples
of 5 nm against the sizes that the kit and the sizing module use) held.

Findings of the schematic
-------------------------

Rows N1 to N5 came up while the schematic was drawn and its testbenches were first
run through ``signoff run signoff/rf_vga.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - N1
     - xschem's LVS format drops mult from every device line, and the kit scales a
       device's mismatch by mult, so a sink of 64 fingers simulated with the
       mismatch of one finger. The two sinks of stage 1 differed by up to 44 % at
       tt, 17 of 40 samples missed the dc_balance row (91.3 mV at worst) and one
       read 304.2 uA of supply current.
     - high
     - rf_vga is netlisted in xschem's simulation format, in which every device
       carries mult equal to m. The worst samples then read 26.1 mV and 290.5 uA.
     - tests/test_schematic.py, which holds mult equal to m on every device, and
       the dc_balance_mc and idd_on_mc rows on the schematic.
   * - N2
     - The stage outputs have spurious roots of their own. At ss_hot, mismatch
       sample 8, code 001, the operating point put OUT4P at 2.85 V and OUT4N at
       85.9 V while VB1 and IBIAS were normal, and the ac bench read -8.6 dB for
       that code, so the monotonic_mc row failed at -4.44 dB.
     - high
     - Every testbench sets a nodeset on the ten stage outputs as well as VB1 and
       GATE, and its guard stops the run when any of them lies outside the
       supply. The same sample then reads 8.11 dB at code 001.
     - tests/test_rf_vga_guard.py, which drives each of the twelve nets of a
       stand-in cell past each end of the supply in every testbench.
   * - N3
     - The two tail switches of a stage are one split pair, whose ABBA row takes
       fingers in fours, and the VB1 replica's device and switch are one split
       pair, whose finger cannot be narrower than 1.84 um. The sizing study's
       6, 4, 2, 2 and 2 switch fingers and its single 3.86 um replica device could
       not be drawn.
     - medium
     - The switches have 8 fingers of 2 um in stage 1 and 4 in the other stages,
       and the replica is a split pair of 4 fingers of 1.93 um at 4 mirror units,
       stage 1's current density. The nominal supply current rises to 276.3 uA at
       tt, 3.7 uA under the sizing budget of 280 uA.
     - ``make sizing-check`` and tests/test_sizecheck.py; *Sizing of rf_vga*.
   * - N4
     - input_pair_shrunk moves gain_max_db at tt by +0.006 dB on the schematic,
       because the narrower gate loads the input less as it loses gm, so no least
       bound on the typical gain can catch it. It moves nf_db by +0.373 dB.
     - medium
     - The held rows nf_held (at most 22.55 dB) and gain_held (at least 50.67 dB)
       take a tolerance of about 0.19 dB, half the noise figure's shift. The fault's
       gain entry stays in as a listed miss. signoff's faults cannot name goals,
       so the held figures are rows of the configuration as well as goals.
     - The faults input_pair_shrunk (caught by nf_held/schematic) and
       input_pair_shrunk_gain (a listed miss) of signoff/rf_vga.toml.
   * - N5
     - The enable testbench costs 33 s a run on the schematic, and the settle_mc
       row runs it in 40 samples beside the nine corners.
     - low
     - As the rule of Settling codes above allows, a mismatch sample runs code 111
       alone and the code-000 samples are left to the crossings run outside CI.
       The nine corners run both codes.
     - tests/test_rf_vga_enable.py, which holds a sample's figure to code 111 and
       fails a log without its sample flag.

Findings of the review of the schematic
---------------------------------------

The schematic of commit 8f94958 was given, with the specification, the architecture
and *Sizing of rf_vga*, to a reviewer who had no part in it. The reviewer wrote
ngspice decks of its own and ran them through ``signoff sim`` on the schematic's
netlist: the operating point with and without a nodeset and a power-up ramp at the
nine corners, the enable edge at -75, -90, -100 and -110 dBm at codes 111 and 000,
every code at ss_cold and ff_hot, and 160 mismatch samples of the supply at tt. It
did not run the noise, compression or area rows, any extracted netlist, mismatch away
from tt, the ENCLK falling edge, or LVS. Rows V1 and V2 were repaired, and the
repair was given to a second reviewer (Findings of the review of the change).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - V1
     - Without a nodeset the operating point with ENCLK low landed on a spurious
       root at sf_cold and fs_cold, with VB1 at 10.83 and 10.82 V, the supply at
       -4416 uA and the joint between two series segments of the replica's load at
       -2.56e15 V. The kit's res_xhigh_po body factor turns negative above about
       72 V across a 4.7 um segment. Every nodeset from 0 to 2 V and a power-up
       ramp landed on the right root.
     - medium
     - The replica's load is four 18.73 um segments in parallel, with no series
       joint, each twice a stage-1 segment's resistance.
     - tests/test_rf_vga_startup.py, operating points with no nodeset at the nine
       corners, ENCLK low and high.
   * - V2
     - The ENCLK edge kicks VBN by about 50 mV, the replica's sink on VBN pulls VB1
       down by about 17 mV, and stage 1's reference gate sat on VB1 while GATE
       followed only through RB into CC. Stage 1 saw a 10 to 18 mV differential
       step, which the chain turned into a 0.65 to 0.97 V differential swing at
       the outputs, a false pulse at the comparator after every enable. Because
       the swing does not shrink with the input, the settling grew as the input
       fell: 112.46 ns at fs_hot at -90 dBm, 156.9 ns at sf_hot and fs_hot at
       -100 dBm, 179.1 ns at fs_hot at -110 dBm.
     - high
     - Stage 1's reference gate, GATE_REF, follows VB1 through an RB of its own
       and a capacitor like CC to VSS, the third capacitor of the input MIM array,
       so both gates move together (Changes to the plan of the schematic below).
     - spec:settle and settle_mc on the schematic, and the stretch row
       settle_weak at -90 dBm and sf_hot in signoff/rf_vga.toml.
   * - V3
     - VB1 and the two gates settle with time constants of about 90 and 530 ns by
       hand. After a 100 ns power-up ramp at ss_cold VB1 reads 0.83 V at 1 us and
       lies within 0.3 mV only after 5 us. No row covers power-up.
     - low
     - The time to enable after power-up is a figure of the datasheet.
     - alnrfcells:view:datasheet (pending).
   * - V4
     - IBIAS is the VBN line, so capacitance on the pin adds to VBN. At fs_hot and
       -90 dBm, 1, 2 and 5 pF on IBIAS moved VBN's recovery to 1 mV from 27.5 ns to
       47.6, 64.8 and 103.5 ns.
     - low
     - The manual *Schematic of rf_vga*, section Ports, bounds the capacitance on
       IBIAS.
     - The datasheet's port table (pending).
   * - V5
     - Every code passes at ss_cold and ff_hot, but the gain at a fixed code moves
       by 17 dB at 111 and 35 dB at 000 between them. No row bounds it.
     - low
     - Stated in the datasheet.
     - The ac bench's table of every code at the nine corners (spec/table.md of
       the signoff run).
   * - V6
     - Over 160 samples at tt the supply current has a mean of 276.2 uA and a sigma
       of 6.37 uA, so 300 uA lies 3.7 sigma above the mean. The worst of 40
       samples reads 290.47 uA, and the worst DC balance 26.15 mV (stage 2).
     - low
     - None.
     - spec:idd_on_mc and dc_balance_mc on the schematic.
   * - V7
     - VB1 comes from one 4-finger replica device and a 4-unit mirror output, and
       ranges from 0.939 to 0.983 V over 40 samples. A 3 sigma error takes about
       34 mV from stage 1's sink margin.
     - low
     - None beyond the sizing check's sink margin at ss_cold.
     - tests/test_sizecheck.py, the sinks' saturation at ss_cold with the cold
       drift.
   * - V8
     - The netlist names res_xhigh_po and res_high_po by their scalable models with
       a width, where Magic's extraction may name the fixed-width devices, which
       netgen would keep apart.
     - low
     - The primitives' schematics use the same names, and their LVS passes.
     - The lvs check of signoff/primitives.toml (resistors_s, resistors_m,
       resistors_l).

Changes to the plan of the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stage 1's reference gate (V2)
   The architecture, section Block, puts stage 1's second gate on VB1 itself. It is
   now its own net, GATE_REF, biased from VB1 through an RB equal to the first and
   decoupled to VSS by a capacitor equal to CC, the third capacitor of the input MIM
   array. Both gates then follow VB1 through the same RB and capacitance, so the kick
   that the ENCLK edge gives VB1 reaches stage 1 as a common-mode step.

The VB1 replica's load (V1)
   The replica's load is four res_xhigh_po segments in parallel, each twice a stage-1
   segment's resistance, with no series joint between segments.

Findings of the review of the change
------------------------------------

The two changes above were given, with the specification and the architecture, to a
second reviewer who had no part in them, with the netlist of commit 9898a69. The
reviewer rebuilt the netlist as it was before the change and three variants of its
own (the reference RB 10 % long, the VB1 decoupling removed, both RB ideal and
matched), and ran the enable edge at -75, -90 and -110 dBm at tt, ss_cold, sf_hot and
fs_hot, 40 mismatch samples of the supply and of the enable edge, the noise figure,
S11 and gain, the operating point with no nodeset at the nine corners and at VDD of
1.08 and 1.32 V, and power-up ramps of 100 ns and 1 us at the nine corners. After the
change the worst settling at -110 dBm is 58.5 ns (sf_hot, code 000), where it was
179.1 ns before, and every operating point without a nodeset is right. The noise
figure (22.360 against 22.364 dB at tt), S11, gain, supply current and DC balance do
not move beyond their mismatch spread. Not run: any layout, mismatch of noise, S11
or gain, p1db, and the load drift.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - W1
     - At -110 dBm, code 111, 40 samples read 80.7 to 147.4 ns at sf_hot and 74.4
       to 109.3 ns at tt, with ideal matched RB as well, so the spread comes from
       mismatch elsewhere in the chain and was there before the change. The
       settle_mc row, at -75 dBm and tt, does not see it.
     - medium
     - Not fixed here. The recovery of the later stages from their own offsets
       (C_J's relaxation) is to be studied with the crossings.
     - alnrfcells:study:crossings (pending), which is to run the enable edge at
       the receiver's sensitivity in samples at the hot corners.
   * - W2
     - The settling depends on how well RB and RB_ref match. RB_ref 10 % long
       raises the settling at -110 dBm, code 111, from 52.1 to 74.4 ns at sf_hot.
       The two are separate arrays, not interleaved.
     - medium
     - The layout is to draw RB and RB_ref side by side with CC and GATE_REF's
       capacitor in one MIM array. One interleaved array would need a series
       schematic of four segments a half, which the family does not hold (D4).
     - The enable rows on the extracted netlist (part 5).
   * - W3
     - The reviewer's envelope, half the peak-to-peak output of each period, reads
       42.6 ns at -90 dBm, code 111, at sf_hot and fs_hot, where the project's
       testbench, which fits the fundamental of each period and stamps it at the
       period's end, reads 29.9 ns. The edge's ringing beats with the carrier near
       41 ns.
     - low
     - The testbench's envelope is the one that Enable bench level and envelope
       above defines, and *Schematic of rf_vga* states it.
     - tests/test_rf_vga_enable.py, its hand comparison against an RC-filtered
       burst.
   * - W4
     - The sizing check's budget of the tail currents within 3 % after the edge in
       30 ns reads 30.3 ns at sf_hot after the change, against 26.6 ns before. The
       envelope settles sooner.
     - low
     - A listed miss.
     - tests/test_sizecheck.py, test_tail_recovery_after_the_edge, a strict
       expected failure.
   * - W5
     - VB1 and both gates settle more slowly at power-up, with a time constant of
       about 0.95 us against 0.66 us: at sf_hot with a 1 us ramp, the gates are
       68 mV low 2 us after VDD and 8.0 mV low after 4 us.
     - low
     - The datasheet gives a wait of about 5 us from power-up to ENCLK.
     - alnrfcells:view:datasheet (pending).
   * - W6
     - The input MIM array grows from 80 to 110 units with its dummies, at least
       3,000 um2. Removing the VB1 decoupling to pay for it costs settling (68.0 ns
       against 52.1 ns at -110 dBm at sf_hot).
     - low
     - The VB1 decoupling stays.
     - The area row after the layout (part 5).
   * - W7
     - RB_ref's four 2 um segments have three inner joints, and the model's
       resistance turns negative above about 38 V across one. No spurious root was
       found in 114 operating points without a nodeset and 72 power-ups.
     - low
     - None.
     - tests/test_rf_vga_startup.py.
   * - W8
     - The match of the two gates assumes RFIN is low-impedance on the edge's time
       scale. CC returns through RSH and the source (about 29 ohm), GATE_REF's
       capacitor straight to VSS, which leaves a 3.1 mV spike under 1 ns at tt.
     - low
     - The settling holds for a 50 ohm source, as the testbench drives it.
     - spec:settle on the schematic.

Findings of the stage cells
---------------------------

Rows L1 to L8 came up with the stage cells, as they were drawn, extracted and put
through ``signoff run signoff/stages.toml`` (manual *Stage cells of rf_vga*). The
figures of the first drawing are from ``make node-capacitance`` on commit e69539e and
its predecessor 1d5b1ba, at the sizes before the resize.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - L1
     - In the first drawing both halves of each load had their outputs (A2, B2) at
       the array's lower end, on two tracks side by side over the whole row. In
       stage3 the two outputs coupled 9.58 fF, of which 5.5 fF lay in those
       tracks, and a differential signal sees a coupling twice.
     - high
     - Half B is connected the other way round (B1 is OUTN, B2 is VDD), so each
       output track lies beside a VDD track. stage3's coupling fell to 4.85 fF and
       its ground rose by 4.4 fF, 30.4 fF a side in all against 35.7 fF.
     - ``make node-capacitance-check``; stage.sch and the LVS of the stage cells.
   * - L2
     - The output trunks stood side by side at 0.8 um pitch over about 17 um and
       coupled 1.3 fF in stage3.
     - medium
     - The two trunks stand 2.5 um apart, 0.4 um wide, and span the same height.
     - tests/test_stage_layout.py, test_output_trunks_are_alike.
   * - L3
     - Stage 1's load of sixteen segments a half was a 45 um row, and its output
       read 56.3 fF to ground, against 20 fF assumed. With the old sizes and that
       capacitance the sizing check read 28.56 dB with the hot drift, under its
       30.04 dB budget.
     - high
     - Stage 1's load takes four segments a half. A trial drawing read 38.5 fF,
       and the resize below holds every budget.
     - ``make node-capacitance-check`` and ``make sizing-check``.
   * - L4
     - Magic's rc netlist of a stage makes VSS a mesh of 9,424 of stage3's 9,850
       resistors, from the rings and the MIM dummies. The chain of the five cells
       took 8.4 minutes at tt on two cores.
     - high
     - The stage testbench runs Magic's netlist with VSS and VDD joined into one
       node each (``python3 -m alnrfcells.reduce``), in 82 s. The two netlists gave
       the same gains within 0.004 dB at tt.
     - tests/test_reduce.py, and the run named in *Stage cells of rf_vga*, section
       Build and sign-off.
   * - L5
     - The ring check counted the labels of the placed primitives on the stage's
       nets, so the ladder's n ring read "tied to A1 and B2 and VDD".
     - low
     - A cell's ports are the labels of its own top cell; the labels of placed
       cells are left out before the layout is flattened.
     - tests/test_ringcheck.py, the two tests of a placed cell; ``make rings`` on
       the stage cells.
   * - L6
     - OUTP carries 1.4 to 1.6 fF more to ground than OUTN in every stage (stage3:
       20.43 against 18.98 fF), because OUTP's stubs are 2.5 um longer and cross
       under the OUTN trunk.
     - low
     - None yet. The sizer takes the larger side.
     - The node capacitance report, outp_ground_ff and outn_ground_ff.
   * - L7
     - The node reader takes every net but the other output as AC ground at unit
       weight, so the next stage's coupling from its input to its own outputs,
       which that stage's gain multiplies, is undercounted (0.83 fF from stage4's
       INP to its OUTN).
     - low
     - None in the reader. The stage testbench simulates the extracted chain,
       which holds that coupling, and the sizing check does not.
     - The stage testbench on the extracted cells.
   * - L8
     - *Schematic of rf_vga* gave its ports no conditions. VDD at 1.08 V, IBIAS at
       11 uA or loaded test points each fail a row. The stage cells exceed the area row.
     - medium
     - Its Ports table names them.
     - alnrfcells:study:crossings (pending).

Changes to the plan of the stage cells
--------------------------------------

The sizer now takes each stage's measured capacitance to ground and across the
outputs in place of 20 fF. Stage 1's load takes four segments a half (row L3), every
load drops 0.25 V, every pair is 0.25 um long and every ladder 0.35 um long. The first
resize, plan resize30, moved current from stage 2 to stages 3 to 5 (sink units a half
of 32, 12, 10, 10 and 12), and its review found stage 2's noise share over a fifth (row
X2). The design is now plan resize32_18, which keeps the split of 32, 18, 8, 8 and 10
units with the same rules. The loop took four passes, two for each plan. In each
plan's first pass stage 2's ground lay 12 to 13 % off the capacitance it was sized
for, and the second gave every figure within 0.6 % (resize30, commit 78bd91b) and 0.3 %
(resize32_18, ``make node-capacitance-check`` on commit dbe1045).

.. list-table:: Budgets of the sizing check, ``make sizing-check``
   :header-rows: 1

   * - Budget
     - Limit
     - 20 fF assumed, plan before (5df66b7)
     - First drawing, plan before
     - resize30 (78bd91b)
     - resize32_18 (dbe1045)
   * - gain at 315 MHz, ff_hot
     - 31 dB
     - 35.49 dB
     - 31.46 dB
     - 36.48 dB
     - 34.28 dB
   * - least gain of the hot corners with the hot drift
     - 30.04 dB
     - 32.30 dB
     - 28.56 dB
     - 32.83 dB
     - 30.97 dB
   * - span at ss_cold with the cold drift
     - 23 dB
     - 27.19 dB
     - 28.01 dB
     - 25.27 dB
     - 25.91 dB
   * - supply current at tt
     - 280 uA
     - 276.3 uA
     - 276.3 uA
     - 274.8 uA
     - 275.2 uA
   * - stage 2's noise over stage 1's at tt
     - 0.2
     - 0.187
     - 0.250
     - 0.282
     - 0.197

The first-drawing column is the sizer run with that drawing's capacitance file on the
sizer of commit 695323b, which was not committed. Forty mismatch samples with the hot
drift take the least gain at ss_hot to 28.93 dB, 2.04 dB under nominal, and the span
at ss_cold with the cold drift to 24.37 dB (``make sizing-mismatch`` on commit 4485960).
This closes row S1. The held figures of input_pair_shrunk follow the new design:
21.982 dB and 53.508 dB at tt on the schematic, and the fault moves them by +0.254 and
+0.226 dB.

Findings of the review of the resize
------------------------------------

The stage cells and the resize to plan resize30 were given, with the specification
and the architecture, to a reviewer who had no part in them, with the tree of commit
78bd91b. The reviewer ran the sizing check at every corner, the rf_vga testbenches on
the schematic at tt (with the input_pair_shrunk patch as well), the stage testbench on
the extracted cells at ff_hot and ss_cold (on Magic's full netlist as well as on the
reduced one), and copies of the stage testbench with the couplings between each stage's
input and outputs grounded, and with each side's gain printed. The gains with the hot
drift (32.83 dB at ss_hot), the span with the cold drift (25.27 dB), the headroom at
ss_cold (0.153 V, 0.116 V with the drift), S11 (-13.39 dB at ss_cold in the check) and
enable settling (29.92 ns at ss_cold) held, and the reduced netlist gave the chain's
gain within 0.008 dB at code 111 and 0.031 dB at code 000 at ss_cold. Not run: mismatch
samples on the extracted cells, the p1db testbench, and any layout of the block.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - Action
     - Test or run
   * - X1
     - On the tree given to the reviewer the held figures still named the design before the
       resize (nf_held at most 22.55 dB), and the shrunk input pair read 22.425 dB
       at tt against 22.183 dB, so the fault could not fail its row.
     - high
     - The held figures follow the resized design (commit edd0883 for resize30,
       commit c4d1898 for resize32_18), with tolerances of half the fault's noise
       shift.
     - The input_pair_shrunk entry of signoff/rf_vga.toml.
   * - X2
     - Stage 2 added 0.282 of stage 1's output noise at tt after resize30 (0.187
       before), over the fifth that the architecture keeps, because stage 2 went
       from 60 to 40 uA.
     - medium
     - Plan resize32_18 keeps the current split (32, 18, 8, 8 and 10 units) with
       the resize's rules. Its share reads 0.197 at tt (make sizing-check on commit dbe1045), and every budget holds
       (section Changes to the plan of the stage cells).
     - tests/test_sizecheck.py, test_stage2_noise_share_at_tt.
   * - X3
     - The next stage's coupling from its input to its own outputs (0.83 to
       0.88 fF a side in stages 2 to 5, 3.53 fF in stage 1) is taken by the node
       reader as ground at unit weight. Grounding those couplings in a copy of the
       stage testbench at ff_hot raised stages 2 to 4 by 0.24 to 0.26 dB each and
       the chain by 0.91 dB, so the sizer's model reads a little high.
     - medium
     - Listed, as row L7. The ff_hot budget keeps 3.5 dB of margin, and the block's
       rows run on its extracted netlist, which holds the coupling.
     - The stage testbench on the extracted cells; spec:gain_max after the block's
       layout (part 5).
   * - X4
     - With no mismatch the schematic's outputs part by 0.036 to 0.048 mV, because
       the load's halves are joined end for end, and signoff refused the figure as
       one that seemed to lack its unit prefix, so dc_balance was not judged.
     - medium
     - The supply testbench's entry gives as_printed = ["balance_mv"]. The largest
       of 40 samples reads 24.80 mV at tt, against the 20 mV that the plan took.
     - spec:dc_balance and dc_balance_mc on the schematic.
   * - X5
     - The headroom budget's current error is judged at ss_cold without the cold
       drift only. With the drift stage 2's sink reads -2.36 % (19.53 against
       20 uA), and the hot corners +4.0 to +4.6 %.
     - low
     - Listed. The error comes from the sinks' channel-length modulation, and the
       supply and gain rows hold with it.
     - ``make sizing-check``, the drift table of its report.
   * - X6
     - OUTP carries about 1.2 fF more than OUTN in stages 2 to 5, most of it
       beside the opposite source (3.91 against 3.19 fF in stage 2). At ff_hot the
       two sides' gains differ by 0.09 to 0.14 dB at code 111 and by up to 1.83 dB
       at code 000, where stage 5's common mode lies only 8.8 dB under its
       differential output.
     - low
     - Listed with row L6, for the block's layout, where the stages are driven
       single-ended at the input and the source trunks can be drawn alike.
     - The stage testbench on the extracted cells; spec:span after the block's
       layout (part 5).
