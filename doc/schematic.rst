Schematic of rf_vga
===================

rf_vga is drawn in xschem from the primitives' own schematics, at the sizes of
xschem/rf_vga/sizes.spice. The stage is drawn once, in xschem/rf_vga/stage.sch, with
each primitive placed as its family's symbol and marked with its role. The block,
xschem/rf_vga/rf_vga.sch, places stage1 to stage5, the input network and the bias.
``python3 -m alnrfcells.schematic`` writes the sized views from the sizes file: a
wrapper symbol of every primitive at its own sizes (the form of the sized primitives'
wrappers), and stage1.sch to stage5.sch, which are stage.sch with every role swapped
for that stage's sized wrapper. The layout generator reads the same sizes through
``alnrfcells.sizing.primitives``, so schematic and layout take their sizes from one
place.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - single-ended RF input, 50 ohm, DC level 0 V
   * - OUTP, OUTN
     - output
     - differential output of stage 5
   * - OUT1P to OUT4N
     - output
     - outputs of stages 1 to 4, test points, to be left unloaded. A load adds to
       the stage's output node, and 50 fF on each fails the gain row at ss_hot.
   * - ENCLK
     - input
     - high enables every stage
   * - GAIN2, GAIN1, GAIN0
     - input
     - the bits of GAIN[2:0], thermometer code, 111 the highest gain
   * - IBIAS
     - input
     - reference current sunk by the cell, 10 uA. This net is the VBN line of the
       six mirrors. The rows are held at 10 uA. The supply current scales with
       IBIAS, and at 11 uA the 300 uA row fails at ss_hot.
   * - VDD, VSS
     - supply
     - 1.2 V and ground. The rows are held at 1.2 V. With VDD at 1.08 V, the span
       falls below 20 dB at ss_cold.

The subcircuit's ports come in the order RFIN, OUTP, OUTN, OUT1P to OUT4N, ENCLK,
GAIN2, GAIN1, GAIN0, IBIAS, VDD, VSS. Three inner nets are named at the top: VB1, the
replica's bias line, GATE, the input gate behind CC, and GATE_REF, stage 1's other
gate. The testbenches probe VB1 and GATE.

Capacitance on IBIAS adds to VBN, which only IBIAS recharges after the ENCLK edge, so
the reference source and its routing must keep it under 1 pF. At fs_hot, 1, 2 and 5 pF
moved VBN's recovery to within 1 mV from 27.5 ns to 47.6, 64.8 and 103.5 ns in the
review of the schematic (design review, row V4).

Stage
-----

.. list-table:: One stage (stage.sch)
   :header-rows: 1

   * - Instance
     - Primitive
     - Connections
   * - xpair
     - split pair (pair_split)
     - device 1 from OUTN to SOURCEP with its gate on INP, device 2 from OUTP to
       SOURCEN with its gate on INN
   * - xload
     - resistor array, parallel (resistors)
     - half A from VDD to OUTP, half B from VDD to OUTN
   * - xladder
     - switched-PMOS ladder (ladder)
     - from OUTP to OUTN, G1 on GAIN2, G2 on GAIN1, G3 on GAIN0
   * - xswitch
     - split pair (pair_split)
     - the two tail switches, from SOURCEP to TAILP and from SOURCEN to TAILN, both
       gates on ENCLK
   * - xcj
     - MIM array of two capacitors (mim)
     - C_J, the two capacitors in antiparallel across SOURCEP and SOURCEN, so each
       source carries one top plate and one bottom plate
   * - xmirror
     - mirror with a replica switch (mirror_replica)
     - diode on VBN, outputs on TAILP and TAILN, switch gate on VDD

.. list-table:: Input network and bias (rf_vga.sch)
   :header-rows: 1

   * - Instance
     - Primitive
     - Connections
   * - xshunt
     - resistor array of res_high_po, parallel
     - RSH, both halves from RFIN to VSS
   * - xcoupling
     - MIM array of three capacitors (mim3)
     - CC from RFIN (bottom plate) to GATE (top plate), the VB1 decoupling from VB1
       (top plate) to VSS, and GATE_REF's capacitor, equal to CC, from GATE_REF
       (top plate) to VSS
   * - xbias
     - resistor array of res_xhigh_po, series
     - RB, half A from VB1 to RB_MID and half B from RB_MID to GATE
   * - xbias_ref
     - the same array as xbias
     - stage 1's reference gate's own RB, from VB1 to GATE_REF
   * - xreplica_load
     - resistor array of res_xhigh_po, parallel
     - the replica's load, both halves from VDD to VB1, four segments of twice a
       stage-1 segment's resistance in all
   * - xreplica
     - split pair
     - device 1 from VB1 to REPLICA_SOURCE with its gate on VB1, device 2 from
       REPLICA_SOURCE to REPLICA_TAIL with its gate on VDD (the always-on switch)
   * - xmirror_bias
     - mirror with a replica switch, one output (mirror_replica_single)
     - diode on IBIAS, output on REPLICA_TAIL

Stage 1 takes GATE on INP and GATE_REF on INN. Both gates follow VB1 through equal RB
arrays into equal capacitors, so the kick that the ENCLK edge gives VB1 through the
replica's sink reaches them together, as a common-mode step. With the reference gate
on VB1 itself, stage 1 saw a differential step of 10 to 18 mV after every enable, and
the settling grew as the input fell (design review, row V2).

The two tail switches of a stage are one split pair, whose ABBA row takes fingers in
fours, so the switches are 8 fingers of 2 um in stage 1 and 4 in the other stages.
The VB1 replica's device and its switch are one split pair of 4 fingers of 1.93 um,
which holds stage 1's current density at 4 mirror units. C_J is two equal capacitors
in antiparallel. The replica's load has no series joint, because a joint between two
short res_xhigh_po segments gave the operating point a spurious root without a
nodeset (design review, row V1).

Netlist
-------

``make netlists`` writes the sized views into build/xschem/rf_vga/sized, copies the
drawn schematics beside them, and netlists the block into build/xschem/rf_vga.spice,
with rf_vga as a subcircuit. The same netlist is simulated on the schematic and will
be the schematic of LVS. Every width, length and multiplier in it is a number.
xschem's LVS format is not used for it, because that format drops mult, and the kit
scales each device's mismatch by mult. In that form a sink of 64 fingers simulated
with the mismatch of one finger, its two halves differed by up to 44 %, and 17 of 40
samples missed the dc_balance row at tt. In the simulation format every device
carries mult equal to m, and tests/test_schematic.py holds that.

xschem/rf_vga/sized holds the committed copies of the sized views. ``make
schematic-update`` refreshes them, and the rebuilt check of signoff/rf_vga.toml holds
them equal to the build's. tests/test_schematic.py also holds every netlisted size
equal to sizes.spice, and the wiring of the input network and of a stage.

Testbenches
-----------

The benches are plain ngspice decks in benches/rf_vga, with post scripts beside them,
as the architecture's Measurements table defines them. Each includes the 50 ohm
source at 0 V, the 10 uA IBIAS source from VDD, 50 fF on each output and ideal
sources for GAIN and ENCLK.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - What it runs
   * - ac
     - gain_g0_db to gain_g3_db, gain_max_db, span_db, step_min_db
     - an operating point and one ac point at 315 MHz for each code
   * - s11
     - s11_worst_db
     - 7 points from 300 to 330 MHz for each code
   * - supply
     - idd_on_ua, idd_off_ua, balance_mv
     - operating points with ENCLK high and low, code 111
   * - noise
     - nf_db, nf_loads_db
     - .noise at 315 MHz, code 111, the source resistor noiseless; a second run
       adds the res_xhigh_po loads' thermal noise, which the kit leaves out
   * - enable
     - settle_111_ns, settle_000_ns, settle_ns
     - a 360 ns transient at a 50 ps step from ENCLK low at -75 dBm, at codes 111
       and 000, then the ac gain of each code to check the settled envelope; the
       envelope is the carrier's fundamental fitted over each period and stamped at
       the period's end, and a mismatch sample runs code 111 alone
   * - enable_weak
     - settle_ns at -90 dBm, code 111
     - the same at -90 dBm, at sf_hot (review finding S3)
   * - p1db
     - ip1db_dbm
     - one transient at code 000, 16 steps of 2 dB from -45 dBm

The res_xhigh_po body's voltage terms give the amplifier's operating point spurious
roots, with VB1 or a stage output far above VDD. Every deck therefore sets a
nodeset on VB1, GATE and the stage outputs, and stops with a line starting
``bias guard:`` when any of them lies outside the supply after an operating point.

Figures on the schematic
------------------------

``signoff run signoff/rf_vga.toml`` on commit c4d1898, at the sizes of the resize from
the extracted stage cells (plan resize32_18, *Sizing of rf_vga*), ended SIGNOFF OPEN.
Every row passes on the schematic at the nine corners and over its samples, except the
noise figure, which is out of reach for this topology within the supply row (*Noise
bound of the input stage*). The schematic has no wiring capacitance, so its gains read
above those of the sizing check, which puts each stage cell's measured capacitance on
its node (34.28 dB at ff_hot there). Each layout item fails until the block's layout is
drawn, and stands in signoff/pending. With no mismatch the outputs part by 0.048 mV,
because each load's half B is joined end for end (design review, row L1), so the
supply testbench's entry gives balance_mv as printed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Corner
   * - gain_max
     - at least 28 dB
     - 44.92 dB
     - ss_hot
   * - gain_max_mc
     - at least 28 dB
     - 43.34 dB
     - ss_hot, a sample
   * - span
     - at least 20 dB
     - 41.47 dB
     - ss_cold
   * - span_mc
     - at least 20 dB
     - 39.22 dB
     - ss_cold, a sample
   * - monotonic
     - at least 0.1 dB
     - 11.54 dB
     - ss_cold
   * - monotonic_mc
     - at least 0.1 dB
     - 10.76 dB
     - ss_cold, a sample
   * - nf
     - at most 9 dB
     - 24.44 dB, unmet
     - ss_hot
   * - nf_mc
     - at most 9 dB
     - 22.21 dB, unmet
     - tt, a sample
   * - s11
     - at most -10 dB
     - -12.41 dB
     - fs_hot
   * - idd_on
     - at most 300 uA
     - 279.02 uA
     - ss_hot
   * - idd_on_mc
     - at most 300 uA
     - 282.61 uA
     - tt, a sample
   * - settle
     - at most 150 ns
     - 36.27 ns
     - sf_hot
   * - settle_mc
     - at most 150 ns
     - 39.44 ns
     - tt, a sample
   * - dc_balance
     - at most 50 mV
     - 0.048 mV
     - sf_hot
   * - dc_balance_mc
     - at most 50 mV
     - 26.22 mV
     - tt, a sample

Of the stretch rows, idd_off reads 16.96 uA against 1 uA, because with ENCLK low
IBIAS and the VB1 replica still draw their current, as the architecture intends.
ip1db reads -35.84 dBm at ss_cold against -30 dBm, and settle_weak reads 33.10 ns at
-90 dBm at sf_hot.

Held figures and faults
-----------------------

The typical figures that the datasheet will print are held at tt by the rows nf_held
(at most 22.11 dB, against 21.98 dB) and gain_held (at least 53.38 dB, against
53.51 dB) of signoff/rf_vga.toml, and by goals on the same figures. Each tolerance is
about 0.13 dB, half the noise figure's shift under input_pair_shrunk. signoff's faults
cannot name goals, so the faults name the rows. The same run gives:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by, on the schematic
   * - input_pair_shrunk
     - stage 1's pair width from 4.75 to 3.17 um in sizes.spice
     - nf_held: 22.24 dB against 22.11 dB at tt
   * - input_pair_shrunk_gain
     - the same patch
     - not caught, a listed miss: gain_max_db moves by +0.226 dB at tt
   * - load_segment_shorted
     - a 0 V source from VDD to OUT3P, for a strap across one parallel segment of
       stage 3's load
     - dc_balance: 293.4 mV at sf_hot

shunt_resistor_open comes with the layout, because the specification opens RSH in
the layout.
