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
     - outputs of stages 1 to 4, test points
   * - ENCLK
     - input
     - high enables every stage
   * - GAIN2, GAIN1, GAIN0
     - input
     - the bits of GAIN[2:0], thermometer code, 111 the highest gain
   * - IBIAS
     - input
     - reference current sunk by the cell, 10 uA nominal; this net is the VBN line
       of the six mirrors
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The subcircuit's ports come in the order RFIN, OUTP, OUTN, OUT1P to OUT4N, ENCLK,
GAIN2, GAIN1, GAIN0, IBIAS, VDD, VSS. Two inner nets are named at the top for the
testbenches: VB1, the bias line of stage 1's reference gate, and GATE, the input gate
behind CC.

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
     - MIM array of two capacitors
     - CC from RFIN (bottom plate) to GATE (top plate), and the VB1 decoupling from
       VB1 (top plate) to VSS
   * - xbias
     - resistor array of res_xhigh_po, series
     - RB, half A from VB1 to RB_MID and half B from RB_MID to GATE
   * - xreplica_load
     - resistor array of res_xhigh_po, series
     - the replica's load, both halves from VDD to VB1
   * - xreplica
     - split pair
     - device 1 from VB1 to REPLICA_SOURCE with its gate on VB1, device 2 from
       REPLICA_SOURCE to REPLICA_TAIL with its gate on VDD (the always-on switch)
   * - xmirror_bias
     - mirror with a replica switch, one output (mirror_replica_single)
     - diode on IBIAS, output on REPLICA_TAIL

Three choices differ from the sizing study's chain of kit devices (*Sizing of
rf_vga*). The two tail switches of a stage are one split pair, whose ABBA row takes
fingers in fours, so the switches are 8 fingers of 2 um in stage 1 and 4 in the other
stages. The VB1 replica's device and its switch are one split pair of 4 fingers of
1.93 um, which holds stage 1's current density at 4 mirror units. C_J is two equal
capacitors in antiparallel.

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
       and 000, then the ac gain of each code to check the settled envelope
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
