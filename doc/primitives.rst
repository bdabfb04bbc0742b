alnrfcells primitives
=====================

The primitives are the layout cells from which rf_vga is assembled: an
interdigitated nfet pair in a common-source and a split-source form, an nfet
current mirror, a segmented resistor array, a MIM capacitor array, a
switched-PMOS ladder, and substrate and n-well guard rings. Each is a Python
function of the alnrfcells package. The function draws its devices with
Magic's sky130 generators, places and routes them with klayout.db, and returns
one layout cell whose ports are labelled on metal, together with the port order
of the matching SPICE subcircuit. A parameter set that the kit or the drawing
cannot take is refused with an exception before Magic is started.

The sized cells of release 1 are listed in ``alnrfcells.cells.SIZES`` and are
built into build/gds by ``python3 -m alnrfcells``. Each cell has an xschem
wrapper symbol in xschem/primitives, against which netgen checks its layout.
Every family except the guard rings has one ngspice testbench in benches/ that
holds all of its sizes.

.. list-table:: Cells of the library
   :header-rows: 1

   * - cells
     - primitive
     - function
     - testbench
   * - pair_s, pair_m, pair_l
     - interdigitated pair, common source
     - ``alnrfcells.pair.pair``
     - benches/pair.sp
   * - pair_split_s, pair_split_m, pair_split_l
     - interdigitated pair, split source
     - ``alnrfcells.pair.pair``
     - benches/pair.sp
   * - mirror_s, mirror_m, mirror_l
     - current mirror
     - ``alnrfcells.mirror.mirror``
     - benches/mirror.sp
   * - resistors_s, resistors_m, resistors_l
     - segmented resistor array
     - ``alnrfcells.resistors.resistors``
     - benches/resistors.sp
   * - mim_s, mim_m, mim_l
     - MIM capacitor array
     - ``alnrfcells.mim.mim``
     - benches/mim.sp
   * - ladder_s, ladder_m, ladder_l
     - switched-PMOS ladder
     - ``alnrfcells.ladder.ladder``
     - benches/ladder.sp
   * - ring_p_s, ring_p_m, ring_p_l
     - substrate guard ring, p-tap on VSS
     - ``alnrfcells.guard.guard_ring``
     - none
   * - ring_n_s, ring_n_m, ring_n_l
     - n-well guard ring, n-tap on VDD
     - ``alnrfcells.guard.guard_ring``
     - none

Conventions
-----------

Sizes are given in micrometres and must lie on the 5 nm manufacturing grid.
A size of a drawn device (a finger's width and length, a resistor segment, a
MIM unit) must be a multiple of 10 nm, because Magic's generators draw a device
centred on its origin and an odd multiple of 5 nm comes out 5 nm larger than
asked. Such a size is refused by ``alnrfcells.devices`` before Magic is started.
Besides its own parameters, every primitive function takes the same four
arguments:

.. list-table:: Arguments common to every primitive
   :header-rows: 1

   * - argument
     - default
     - description
   * - name
     - built from the parameters
     - name of the top cell; ``alnrfcells.cells`` passes the cell names above
   * - layout
     - a new layout
     - the ``klayout.db.Layout`` that the cell is drawn into
   * - kit
     - ``$PDK``, else sky130A
     - the PDK under ``$PDK_ROOT`` whose Magic set-up draws the devices
   * - device_dir
     - build/devices
     - where each device cell is written once, named by its parameters

The function returns a ``Primitive`` that holds the top cell, the port order and
the parameters as drawn. A refusal raises ``ValueError`` from the primitive, or
``DeviceError`` from the device layer when a size falls outside the kit's own
bounds. The limits listed under each primitive are the ones that its function
enforces. Pins are drawn on the pin purpose of their metal (for example met2.pin)
with a label of the port's name.

Characterisation
----------------

Each testbench runs in signoff on the extracted netlists, with wire resistance
and capacitance kept, at the nine corners of the specification. The worst value
of a cell is the largest of its nine values for a row with an upper limit (the
smallest for a lower limit), and its corner is where that value occurs. The limits are those of the
specification of the primitives configuration, which is locked.

.. include:: primitives/corners.rst

The pair and mirror testbenches also run at tt in 40 mismatch samples. Their
sigma columns give the sample standard deviation of the signed figure of each
cell over those samples. signoff takes one value a sample for a statistic, so
each testbench prints the signed figure of every cell under a name of its own
(offset_signed_uv_pair_s, ratio_error_signed_pct_mirror_s), and the
specification has one sigma row for each cell (offset_sigma_pair_s,
ratio_sigma_mirror_s). These rows are stretch rows and have no limit. The
resistor, MIM and ladder testbenches run no mismatch samples. The guard rings
have no testbench, so their tables give only the layout figures of the run.

The figure tables and the layout pictures below are written by
doc/primitives/make.py from one signoff run, named above each table, and are
committed with it. The generator reads the figures at each corner from the run's
logs and stops on a missing or unreadable log, or on a log that prints a figure
a different number of times than the testbench has cells. Every testbench echoes
a line ``figures of CELL`` ahead of a cell's figures, and the generator takes
each value for the cell so named, so it also stops on a value printed under no
cell name, twice for one cell or for a cell of another family. The sigma of each
cell is the figure of its sigma row in the run's own report, and the generator
stops when the report lacks one or a cell of the family has no sigma row. It
holds the worst value of each row to the figure in the run's own report, and it
draws a picture only from a GDS file whose SHA-256 the run recorded as one of
its inputs. The DRC and LVS columns give the status of signoff's items for the
cell in the same run. The generator also stops when a sized cell belongs to no
family of the manual, or a row of the specification to no testbench that the
manual shows. The figures are refreshed with ``make doc RUN='...'`` after a
named run, where RUN describes that run. The tables below come from the run of
commit ada3815, which predates the sigma row of each cell, so their sigma
columns were worked out from that run's sample logs by the generator of that
commit, under the row names pair_offset_sigma and mirror_ratio_sigma.

Interdigitated pair (pair)
--------------------------

The pair holds two nfet_01v8_lvt devices, M1 and M2, of nf fingers each,
interleaved so that both have their centroid at the middle of the row. It is
the input and gain device of every amplifier stage. The drains, sources and
gates of the two devices are routed alike, and a dummy closes each end of the
row.
The split-source form keeps the sources of M1 and M2 apart as S1 and S2, which
the split tail of a stage needs, because a common source would short the tail
capacitor (Design review, finding R7).

The row is made of two-finger units in ABBA order, where a unit is two fingers
on either side of one drain strip with sources on its outer strips. In the
common-source form the whole row is one diffusion. In the split-source form the
diffusion is broken wherever an A unit meets a B unit, and a one-finger dummy is
placed in each gap. A one-finger dummy on its own diffusion, 0.27 um from the
row, closes each end. Every dummy has its gate, source and drain under one met1
plate that is tied to the substrate ring.

The drains and sources reach met2 tracks over the channel, one track a net,
placed symmetrically about the axis of the row (D1, S, D2 from the top, or D1,
S1, S2, D2). A track's width is taken down to a multiple of 10 nm, so that
every track and the via pads on it have their edges and centres on the grid.
The mirror's tracks are drawn the same way. Each gate has one met2 track above the row and one below: G1 takes
the inner track above and the outer track below, and G2 the reverse. The gate
tracks are joined by met3 spines, G1 on the left and G2 on the right. One nsdm
and one lvtn shape cover the row, and a p-tap substrate ring on VSS encloses the
cell 0.5 um clear of everything else.

.. list-table:: Parameters of ``alnrfcells.pair.pair``
   :header-rows: 1

   * - parameter
     - unit
     - default
     - refused
   * - w
     - um
     - 2.0
     - below 1.38 um (common source) or 1.84 um (split source), where a met2
       track over the channel would be narrower than 0.26 um, or not a
       multiple of 10 nm
   * - l
     - um
     - 0.15
     - below 0.15 um, or not a multiple of 10 nm
   * - nf
     - fingers a device
     - 4
     - any count that is not a multiple of 4, since the row is made of ABBA
       groups of two-finger units
   * - split
     -
     - False
     -

.. list-table:: Ports of the pair, in the order D1 D2 G1 G2 S VSS (common source) or D1 D2 G1 G2 S1 S2 VSS (split source)
   :header-rows: 1

   * - port
     - role
     - description
     - pin
   * - D1
     - output
     - drain of M1
     - met2, left end of its track
   * - D2
     - output
     - drain of M2
     - met2, left end of its track
   * - G1
     - input
     - gate of M1
     - met3, left spine
   * - G2
     - input
     - gate of M2
     - met3, right spine
   * - S
     - tail
     - common source of M1 and M2 (common-source form)
     - met2, left end of its track
   * - S1, S2
     - tail
     - source of M1, source of M2 (split-source form)
     - met2, left end of their tracks
   * - VSS
     - ground
     - dummies and substrate ring
     - met1, middle of the bottom side of the ring

.. list-table:: Sizes of the pair
   :header-rows: 1

   * - cell
     - finger width
     - fingers a device
     - length
     - dummy fingers
     - schematic
   * - pair_s
     - 2 um
     - 4
     - 0.15 um
     - 2
     - xschem/primitives/pair.sch
   * - pair_m
     - 4 um
     - 8
     - 0.15 um
     - 2
     - xschem/primitives/pair.sch
   * - pair_l
     - 4 um
     - 16
     - 0.15 um
     - 2
     - xschem/primitives/pair.sch
   * - pair_split_s
     - 2 um
     - 4
     - 0.15 um
     - 4
     - xschem/primitives/pair_split.sch
   * - pair_split_m
     - 4 um
     - 8
     - 0.15 um
     - 6
     - xschem/primitives/pair_split.sch
   * - pair_split_l
     - 4 um
     - 16
     - 0.15 um
     - 10
     - xschem/primitives/pair_split.sch

The testbench biases each pair as a stage of the amplifier: 8, 30 and 55 uA a
device for the s, m and l sizes from ideal current sinks, resistor loads that
drop 0.25 V, and the gates at a common mode of 0.75 V. In the split-source form
each source has its own sink, and a 0 V source joins S1 and S2 in place of the
tail capacitor. A DC sweep of the differential input from -60 to 60 mV in
0.25 mV steps finds the input at which V(D1) equals V(D2). offset_signed_uv_CELL
is the source in series with G1 that an ideal pair would need to give the same
outputs, and its magnitude, offset_uv, is the figure of the pair_offset row.
Because the two devices are drawn alike, the corner figures show the offset
that the layout causes, while device mismatch shows only in the samples.

.. include:: primitives/figures_pair.rst

Current mirror (mirror)
-----------------------

The mirror holds a diode device and one or more outputs, each output with a
whole number of units that is its ratio times the diode's, all in one diffusion.
The units are ordered as a palindrome, so the diode and every output have their
centroid at the middle of the row. The sources of all units leave through one
met3 plate over the row whose VSS pin is at the centre of the plate, and the
level above must join VSS there to keep the source resistance of the diode and
of every output alike. With a replica switch, an always-on nfet joins IN to the
diode's drain, so the diode's drain sits one switch drop below its gate, as a
tail sink's drain sits one switch drop below the source of its pair.

A unit is two fingers on either side of one drain strip, and neighbouring units
share their source strips. The row has one dummy finger at each end, on the same
diffusion, with its gate and outer strip under a met1 plate that runs to the
substrate ring. The plate stands 0.14 um from the first source strip, or
0.28 um where it would otherwise be over 3 um wide (a length of about 2.86 um or
more), as m1.3ab asks of wide met1. A device with an odd number of units takes the centre of the
row, so only one device may have an odd count. The drains and the sources reach
met2 tracks over the channel, and every source strip also rises to the met3
plate. The gate line runs on met2 above and below the row, and both tracks meet
at the IN spine on met3 on the left, which also takes the diode's drain track,
or with a replica switch the switch's IN side. The replica switch stands left of
the IN spine, and its drain track passes under the spine to the diode's drain
track, while its gate is on a VDD spine of its own further left. The outputs are
pinned at the right-hand end of their tracks. A p-tap ring
encloses the cell and is tied to VSS through the dummies. It has no pin of its
own.

.. list-table:: Parameters of ``alnrfcells.mirror.mirror``
   :header-rows: 1

   * - parameter
     - unit
     - default
     - refused
   * - w
     - um
     - 2.0
     - below 0.49 um x (n + 2) for n outputs, where a met2 track over the
       channel would be narrower than 0.29 um, or not a multiple of 10 nm
   * - l
     - um
     - 0.5
     - below 0.15 um, or not a multiple of 10 nm
   * - diode
     - units
     - 2
     - anything but a whole number of at least 1
   * - ratios
     - one for each output
     - (1, 1)
     - no output, a ratio that does not give a whole number of at least one
       unit, or more than one device with an odd number of units
   * - device
     -
     - nfet_01v8_lvt
     - anything but nfet_01v8 or nfet_01v8_lvt
   * - switch
     -
     - None (no replica switch)
     - anything but a dict of w and l in um with, optionally, nf (1) and
       device (nfet_01v8_lvt or nfet_01v8; nfet_01v8_lvt by default); a
       switch narrower than 0.98 um, or a switch size that is not a multiple
       of 10 nm

.. list-table:: Ports of the mirror, in the order IN, OUT1 to OUTn, VDD (with a replica switch only), VSS
   :header-rows: 1

   * - port
     - role
     - description
     - pin
   * - IN
     - input
     - reference current into the diode; the gate line, and the diode's drain
       or the replica switch's drain
     - met3, IN spine on the left
   * - OUT1, OUT2
     - output
     - drain of each output, sinking ratio times the current into IN
     - met2, right-hand end of its track
   * - VDD
     - supply
     - gate of the replica switch (mirror_m)
     - met3, switch's spine at the far left
   * - VSS
     - ground
     - sources, dummies and substrate ring
     - met3, centre of the source plate

.. list-table:: Sizes of the mirror (unit order from left to right, D the diode, 1 and 2 the outputs)
   :header-rows: 1

   * - cell
     - device
     - finger width
     - length
     - diode units
     - output units
     - unit order
     - replica switch
     - schematic
   * - mirror_s
     - nfet_01v8_lvt
     - 2 um
     - 0.5 um
     - 2
     - 2, 2 (ratio 1)
     - D1221D
     - none
     - xschem/primitives/mirror.sch
   * - mirror_m
     - nfet_01v8
     - 2 um
     - 1 um
     - 2
     - 4, 4 (ratio 2)
     - 12D1221D21
     - nfet_01v8_lvt, 2 fingers of 2 um, 0.15 um
     - xschem/primitives/mirror_switch.sch
   * - mirror_l
     - nfet_01v8
     - 2 um
     - 2 um
     - 1
     - 8 (ratio 8)
     - 1111D1111
     - none
     - xschem/primitives/mirror_single.sch

Five schematics in xschem/primitives hold the mirrors that the family draws,
and ``alnrfcells.wrappers`` writes the wrapper symbol of a drawn mirror from the
one that matches it. A mirror of any other device, switch or number of outputs
is refused there with the reason, so it cannot be checked by LVS yet. The
amplifier's mirrors all have an nfet_01v8 replica switch. The five stage sinks,
with two equal outputs, take mirror_replica.sch, and the sink of the VB1
replica, with one output, takes mirror_replica_single.sch.

.. list-table:: Schematics of the mirror family
   :header-rows: 1

   * - schematic
     - device
     - outputs
     - replica switch
     - ports
   * - mirror.sch
     - nfet_01v8_lvt
     - 2
     - none
     - IN OUT1 OUT2 VSS
   * - mirror_single.sch
     - nfet_01v8
     - 1
     - none
     - IN OUT1 VSS
   * - mirror_switch.sch
     - nfet_01v8
     - 2
     - nfet_01v8_lvt
     - IN OUT1 OUT2 VDD VSS
   * - mirror_replica.sch
     - nfet_01v8
     - 2
     - nfet_01v8
     - IN OUT1 OUT2 VDD VSS
   * - mirror_replica_single.sch
     - nfet_01v8
     - 1
     - nfet_01v8
     - IN OUT1 VDD VSS

The testbench feeds 10 uA into IN from VDD. A voltage-controlled source holds
each output at the voltage of IN, and a 0 V source reads its current. The
outputs of mirror_m reach the held node through a testbench switch of the
replica's device, ratio times the replica's width, gate at VDD.
ratio_error_pct, the figure of the mirror_ratio row, is the largest magnitude
over the outputs of Iout / (ratio x Iin) - 1, and ratio_error_signed_pct_CELL is
the signed error of OUT1. The testbench stops when IN sits outside the supply or an
output carries less than a hundredth of its current.

Because every output is held at the level of IN, the figures do not show the
error that the replica's drop causes in the amplifier, where a sink's drain
sits lower than the diode's drain (Design review, finding P2-1). The sigma of
the ratio error of mirror_s and mirror_m lies above the 2 % that the current
budget of the amplifier takes for a small, fast mirror (Design review, finding
P2-2).

.. include:: primitives/figures_mirror.rst

Segmented resistor array (resistors)
------------------------------------

The array holds two halves, A and B, of equal segments of one poly resistor
type, interleaved in ABBA order with one dummy segment at each end, so both
halves share one centroid. Each half is joined by metal in series or in
parallel between its two ports. The dummies, the resistor bodies and the
substrate ring are on VSS. In the parallel join the tracks of both halves span
the whole row and have the same length and width, and the ports sit at the
middle of the row. At each end of the row, A takes the track nearer the
resistor bodies at the top and the farther one at the bottom, and B the
reverse, so both halves cross the same length of contact pad. In the series
join each half is a chain whose links lie alternately below and above the row,
with both of its ports above.

Every segment is one device cell placed side by side with its neighbours. The
psdm and npc layers run as one band over the whole row, because the implants of
neighbouring segments sit closer than their spacing rule. The tracks are met2
under met3 straps over the contact pads, with a via stack where a segment joins
its track. The dummies' pads run sideways to the ring on met1.

The fixed-width
types start at 0.51 um, because at exactly the kit's minimum of 0.5 um Magic's
P+poly.1a check finds a 10 nm sliver in a segment read back from GDS. The
schematics draw each half with the kit's scalable res_xhigh_po or res_high_po
symbol and its width, because ngspice 45 simulates m=4 on a fixed-width symbol
as one segment (Design review, finding P2-4).

.. list-table:: Parameters of ``alnrfcells.resistors.resistors``
   :header-rows: 1

   * - parameter
     - unit
     - default
     - refused
   * - kind
     -
     - res_xhigh_po_0p35
     - anything but res_generic_po or res_high_po or res_xhigh_po in the kit's
       fixed widths (0p35, 0p69, 1p41, 2p85, 5p73)
   * - l
     - um
     - 7.1
     - not a multiple of 10 nm; below 0.51 um for a fixed-width type, below
       1.65 um for res_generic_po
   * - w
     - um
     - None
     - any width for a fixed-width type; for res_generic_po, none given, below
       0.33 um, or not a multiple of 10 nm
   * - segments
     - segments a half
     - 4
     - anything but an even number of at least 2
   * - join
     -
     - parallel
     - anything but series or parallel

.. list-table:: Ports of the resistor array, in the order A1 A2 B1 B2 VSS
   :header-rows: 1

   * - port
     - role
     - description
     - pin
   * - A1, A2
     - terminal
     - ends of half A
     - met3; mid-row above (A1) and below (A2) in the parallel join, above
       the first and last segment of the chain in the series join
   * - B1, B2
     - terminal
     - ends of half B
     - met3, placed as A1 and A2
   * - VSS
     - ground
     - dummies, resistor bodies and substrate ring
     - met1, middle of the bottom side of the ring

.. list-table:: Sizes of the resistor array
   :header-rows: 1

   * - cell
     - resistor type
     - join
     - segments a half
     - segment length
     - schematic
   * - resistors_s
     - res_xhigh_po_0p35
     - series
     - 2
     - 0.71 um
     - xschem/primitives/resistors_series.sch
   * - resistors_m
     - res_xhigh_po_0p35
     - parallel
     - 4
     - 7.1 um
     - xschem/primitives/resistors.sch
   * - resistors_l
     - res_high_po_2p85
     - parallel
     - 4
     - 3.66 um
     - xschem/primitives/resistors.sch

resistors_s is a series load of 10 kohm a side and resistors_m a stage load of
the amplifier (10 to 13 kohm a side). resistors_l is the input shunt RSH from
RFIN to VSS: A1 and B1 join at RFIN, A2 and B2 at VSS, and the two halves in
parallel give about 70 ohm. Magic's extraction adds about 5.5 ohm at each end of
every segment for its poly contacts, local interconnect and metal1 pad, which
is why the extracted halves of resistors_l read above the 140 ohm of the
schematic (Design review, finding P2-5).

The res corner of the specification reaches both resistor types, as the table
of R_A at each corner below shows. The halves of resistors_m read 11.09 kohm at
the corners with res low and 14.99 kohm at those with res high, 15 % either side
of their 13.04 kohm at tt, and the same at -40 and 85 C, because ngspice gives
the kit's res_xhigh_po body no temperature coefficient. resistors_l, of
res_high_po, also rises with temperature, by 4.5 to 5.4 % from -40 to 85 C within a
res corner, so its halves span 120.4 ohm (res low, -40 C) to 166.4 ohm (res
high, 85 C).

The testbench drives each half from its own source of the same voltage and
reads its current through a 0 V source in series with port 1. The loads
(resistors_s and resistors_m) have port 1 at VDD and port 2 a drop of 0.25 V
below it, and the shunt (resistors_l) has port 1 at 10 mV and port 2 at VSS, as
RSH sees it from RFIN. mismatch_pct, the figure of the resistor_match row, is
abs(R_A / R_B - 1) in percent, and half_a_ohm and half_b_ohm are the
resistances R_A and R_B of the two halves. The testbench stops when either half carries
less than 1 nA.

.. include:: primitives/figures_resistors.rst

MIM capacitor array (mim)
-------------------------

The array holds cap_mim_m3_1 units of one size in a grid, split into one or
more capacitors of a given number of units each. Every unit has a partner
point-symmetric about the centre of the array, so every capacitor has its
centroid at the centre. A capacitor with an odd count takes the centre cell
where the grid has one, and any other odd unit is partnered by a dummy. A ring
of dummy units encloses the active grid, and each dummy has its top plate
strapped to its bottom plate and tied to VSS. A row holds at most two
capacitors, because a unit reaches only the nearest trunk of the channel above
or below it.

The top plates reach met4 trunks in the channels between the rows through
short stubs. The trunks run the whole width of the array, so every unit has the
same trunks beside it, and they join met5 spines on the left, one a capacitor,
the first nearest the array. The choice of which capacitor of a row climbs to
the channel above and which drops to the one below evens out, over the
capacitors, the extra top-to-bottom capacitance that a unit sees from a trunk
of its own capacitor on its far side. The bottom plates drop through via2 to
met2 trunks under each row, which join met3 spines on the right, one a
capacitor and one for VSS. Neighbouring plates stand 1.14 um apart, because
Magic's capm.11 keeps the capm 1.34 um from unrelated met3 and Magic's unit
surrounds its capm with 0.2 um of plate. The top-plate trunks are 0.4 um wide,
0.1 um over met4's minimum, to lower the series resistance of the larger
capacitors. With neither rows nor columns given, the grid with the fewest spare
cells is taken among those no more than twice as long as wide, squarer first.

A p-tap substrate ring encloses the array 0.5 um clear of everything else, as
around the other primitives, and is tied to VSS inside the cell. It has no pin
of its own. A met3 strap 1 um wide runs from the VSS spine at the middle of its
height to the right side of the ring, where a stack of via1 and via2 lands on
the ring's met1. The stack reaches from 0.5 um inside the ring's inner edge to
its outer edge.

.. list-table:: Parameters of ``alnrfcells.mim.mim``
   :header-rows: 1

   * - parameter
     - unit
     - default
     - refused
   * - w, l
     - um
     - 5.0, 5.0
     - below 2 um or above 30 um (the kit's bounds), or not a multiple of
       10 nm
   * - counts
     - units a capacitor
     - (2, 2)
     - no capacitor, a count that is not a whole number of at least 1, or
       counts that cannot be placed point-symmetrically with at
       most two capacitors a row
   * - columns, rows
     - units
     - None (chosen)
     - a count that is not a whole number of at least 1, or a grid that cannot
       hold the units

.. list-table:: Ports of the MIM array, in the order T1 B1 T2 B2 ... VSS
   :header-rows: 1

   * - port
     - role
     - description
     - pin
   * - T1, T2, T3
     - terminal
     - top plate of capacitor k
     - met5, foot of its spine on the left, T1 nearest the array
   * - B1, B2, B3
     - terminal
     - bottom plate of capacitor k
     - met3, foot of its spine on the right
   * - VSS
     - ground
     - both plates of every dummy unit, and the substrate ring
     - met3, foot of the rightmost spine

.. list-table:: Sizes of the MIM array (active grid top row first, numbers the capacitors, at tt from the kit's model)
   :header-rows: 1

   * - cell
     - unit
     - units a capacitor
     - active grid
     - units with dummies
     - capacitors at tt
     - schematic
   * - mim_s
     - 5 x 5 um
     - 2, 2
     - 2 x 2: 21 / 12
     - 16
     - 106 fF, 106 fF
     - xschem/primitives/mim.sch
   * - mim_m
     - 10 x 10 um
     - 4, 8
     - 3 x 4: 2212 / 2112 / 2122
     - 30
     - 0.82 pF, 1.65 pF
     - xschem/primitives/mim.sch
   * - mim_l
     - 11 x 11 um
     - 16, 8, 4
     - 4 x 7: 2212211 / 1133111 / 1113311 / 1122122
     - 54
     - 3.98 pF, 1.99 pF, 0.99 pF
     - xschem/primitives/mim3.sch

The capacitances at tt are the kit's model, which gives 2 fF/um2 over the unit
grown by 0.15 um on each axis. mim_l holds a 4 pF capacitor, the size of the
first stage's split-tail capacitor or input coupling capacitor, beside 2 pF and
1 pF ones for the split tails of the later stages. With its ring of dummies an
array holds far less than 2 fF/um2 of its area (Design review, finding
P2-3), so the amplifier gathers its capacitors in as few arrays as the floor
plan allows.

An array of one capacitor has the ports T1 B1 VSS and is drawn in the same way,
with its ring of dummies and any spare cell of its grid on VSS. It takes the
same grid as the others, so 24 units of 10 x 10 um fill 4 x 6 cells and 6 units
fill 2 x 3. The split-tail capacitor of each stage of the amplifier is such an
array. The family has a schematic for one, two and three capacitors, and
``alnrfcells.wrappers`` refuses an array of four or more, which it cannot
express.

.. list-table:: Schematics of the MIM family
   :header-rows: 1

   * - schematic
     - capacitors
     - ports
   * - mim1.sch
     - 1
     - T1 B1 VSS
   * - mim.sch
     - 2
     - T1 B1 T2 B2 VSS
   * - mim3.sch
     - 3
     - T1 B1 T2 B2 T3 B3 VSS

The testbench instances each array once a capacitor and drives only that
capacitor's top plate, with 1 V ac at 1 MHz, while every other plate is at ac
ground. Ck is the current into a 0 V source at Bk divided by 2 pi f. The top
plates sit at VDD and the bottom plates and VSS at 0 V. 1 MHz lies over three
decades below the corner of the plates' wiring, so the series resistance moves
Ck by less than 1e-7. ratio_error_pct, the figure of the mim_ratio row, is the
largest magnitude over the capacitors k of (Ck / C1) / (nk / n1) - 1. The
testbench stops when a capacitance lies outside half to twice its drawn value,
which means an open or shorted plate. An array of one capacitor has no ratio,
so the testbench of the edge sizes holds it to that range alone.

.. include:: primitives/figures_mim.rst

Switched-PMOS ladder (ladder)
-----------------------------

The ladder holds three pfet_01v8_lvt segments of increasing width in parallel
between A and B, each with its gate on a port of its own, in one n-well inside
an n-tap ring on VDD. It is placed across the two outputs of an amplifier stage
and sets the stage's gain. A segment conducts while its gate is low. G1, the
narrowest segment, is driven by GAIN[2], G2 by GAIN[1] and G3, the widest, by
GAIN[0], so the code 111 leaves the ladder open, 011 switches on G1, 001 G1 and
G2, and 000 all three. Each step of the code switches on one more segment,
wider than those already on. Note that the Gain control section of the
architecture numbers the segments by their GAIN bit, so its segment 2 is G1
here and its segment 0 is G3. A and B sit at the output common mode, which is
the gate drive of a segment that is on.

Each segment is drawn by Magic's generator with guard 0 on a diffusion of its
own, and the segments stand in one row 0.27 um apart, G1 on the left. One psdm
and one lvtn shape cover the row. The first strip of each segment and every
second strip after it belong to A, and the others to B. Every A strip rises on
met2 to a trunk 0.4 um wide above the row, and every B strip falls to a like
trunk below it. Each segment has two met2 gate tracks of its own, one above the
A trunk and one below the B trunk, and every finger's gate reaches both. A and
B thus see the same diffusion, stubs and trunk under a half turn of each
segment. This needs an odd number of fingers a segment, so that A and B take
the same number of strips. An n-tap ring on VDD encloses the row 0.5 um clear,
and its n-well holds all three segments.

.. list-table:: Parameters of ``alnrfcells.ladder.ladder``
   :header-rows: 1

   * - parameter
     - unit
     - default
     - refused
   * - w
     - um, one a segment
     - (0.42, 0.45, 0.48)
     - anything but three widths; a width below the kit's 0.42 um or not a
       multiple of 10 nm; segment widths (w x nf) that do not increase
       strictly from G1 to G3
   * - l
     - um
     - 0.5
     - below 0.35 um, or not a multiple of 10 nm
   * - nf
     - fingers, one a segment
     - (1, 1, 1)
     - anything but three counts; a count that is not an odd whole number

.. list-table:: Ports of the ladder, in the order A B G1 G2 G3 VDD
   :header-rows: 1

   * - port
     - role
     - description
     - pin
   * - A
     - terminal
     - one end of every segment, one output of the stage
     - met2, middle of the upper trunk
   * - B
     - terminal
     - other end of every segment, the other output of the stage
     - met2, middle of the lower trunk
   * - G1
     - input
     - gate of the narrowest segment, driven by GAIN[2]
     - met2, upper gate track of its segment
   * - G2
     - input
     - gate of the middle segment, driven by GAIN[1]
     - met2, upper gate track of its segment
   * - G3
     - input
     - gate of the widest segment, driven by GAIN[0]
     - met2, upper gate track of its segment
   * - VDD
     - supply
     - n-tap ring, and through it the n-well of all three segments
     - met1, middle of the bottom side of the ring

.. list-table:: Sizes of the ladder
   :header-rows: 1

   * - cell
     - length
     - G1 segment
     - G2 segment
     - G3 segment
     - schematic
   * - ladder_s
     - 1 um
     - 1 finger of 0.42 um
     - 1 finger of 0.6 um
     - 1 finger of 0.84 um
     - xschem/primitives/ladder.sch
   * - ladder_m
     - 0.5 um
     - 1 finger of 0.42 um
     - 1 finger of 0.45 um
     - 1 finger of 0.48 um
     - xschem/primitives/ladder.sch
   * - ladder_l
     - 0.35 um
     - 1 finger of 0.6 um
     - 3 fingers of 0.6 um
     - 5 fingers of 0.6 um
     - xschem/primitives/ladder.sch

ladder_m is the ladder of stages 2 to 5. A ladder of resistance R across the
outputs loads each side with R/2, so it lowers a stage's gain to
1/(1 + 2 R_L / R) of its gain with the ladder open, where R_L is the load a
side. The Gain control section of the architecture puts the span over five
stages near 35 to 40 dB at tt, which is 7 to 8 dB a stage and needs R of 1.3 to
1.6 R_L at code 000, about 13 to 21 kohm with loads of 10 to 13 kohm. In the
run named below, ladder_m reads 15.93 kohm at code 000 at tt, so it gives 7.1
to 8.4 dB a stage over that range of loads, or 38.8 dB over five stages at
11.5 kohm, in steps of 3.2, 2.5 and 2.0 dB. The kit's least width of 0.42 um is
why ladder_m is 0.5 um long with widths only 30 nm apart. At 0.35 um even three
segments of the least width would give only about 11 kohm at code 000, judging
by the 23.36 kohm of ladder_l's single 0.6 um finger. ladder_s covers the
tens-of-kilohm end and ladder_l the few-kilohm end, such as a first stage with
loads near 4 kohm.

The testbench places each size once for each of the codes 111, 011, 001 and
000, with the common mode at 0.9 V, A 5 mV above it, B 5 mV below it and the
n-well at VDD. The current of a code is the mean of the current into A and the
current out of B, so the leakage of the n-well junctions, which is alike at
both ends, cancels. step_min_pct, the figure of the ladder_step row, is the
smallest of the three drops 100 (R_k - R_k+1) / R_k from 111 to 011, 011 to 001
and 001 to 000, and r011_kohm, r001_kohm and r000_kohm are the resistances at
the three codes that conduct. The first drop is close to 100 %, because the
ladder at 111 carries only leakage. The testbench stops when a code that
conducts carries less than 1 nA, or the open ladder carries more than 1 nA from
B to A. In the run named below, the least step over the nine corners lies
between 42.8 and 46.5 % for ladder_s, 35.1 and 35.9 % for ladder_m and 55.1 and
55.4 % for ladder_l.

The on-resistance moves further over the corners than the Gain control section
of the architecture counts (Design review, finding P2-6). In
``signoff sim signoff/primitives.toml ladder --corner ss_cold --at cm=0.84``,
ladder_m read 46.74 kohm at code 000, 2.93 times its 15.93 kohm at tt, where
the architecture counts 2.3 times, and ladder_l read 2.13 times. With
``--corner sf_cold --at cm=0.95`` ladder_m read 1.73 times its tt value,
against 1.4. With loads of 13.2 kohm, ladder_m then leaves 3.9 dB a stage at
ss_cold, 19.5 dB over five stages, which is below both the 20 dB of the
amplifier's span row and the 23 dB that the Gain control section keeps at
ss_cold. These figures are
those recorded in the finding and were not run again for this edition. The
sizing study has to size the ladders with these ratios. The tables below give
the steps and the resistance at code 000 at every corner with the common mode
held at 0.9 V. There ladder_m spans 11.87 kohm (ff_hot) to 41.81 kohm
(sf_cold), 3.52 to 1. The amplifier's output common mode moves with the
corner, so its ladders can spread further than this table shows.

.. include:: primitives/figures_ladder.rst

Guard rings (guard_ring)
------------------------

A guard ring is one band of tap diffusion, li1 and met1 closed around an inner
box, with rows of licon and mcon along every side. The tap's inner edge lies on
the inner box. The p ring is a p-tap under psdm in the substrate, tied to VSS.
The n ring is an n-tap under nsdm, tied to VDD, in an n-well that covers the
ring and everything inside it. Every other primitive draws the same ring around
its contents with ``alnrfcells.rings.ring_around``, 0.5 um clear of everything
the cell holds: a p ring on VSS around the pair, the mirror, the resistor array
and the MIM array, and an n ring on VDD around the ladder.
``alnrfcells.guard.guard_ring`` draws the ring as a cell of its own, around an
inner box from (0, 0) to the given size, with a test device inside.

A band with one row of licon is 0.29 um wide, and each further row adds
0.34 um. Along the top and bottom sides the contacts stop 0.12 um short of the
ends of the band, and along the left and right sides 0.2 um short of the
corners. Each row of cuts is placed from its first centre at the exact pitch,
so a side whose length is an odd multiple of 5 nm keeps licon.2 and ct.2. The
mcon rows keep 0.03 um of met1 across the band. The implant reaches 0.125 um
past the tap on every side, and the n ring's n-well 0.18 um.

Magic's latch-up rules LU.2 and LU.3 count a diffusion as tapped only within
14.915 um of a tap contact, and the ring's innermost contacts stand 0.06 um
outside its inner box. ``ring_around`` therefore refuses contents that hold
diffusion more than 14.85 um inside the ring in both x and y, and
``guard_ring`` refuses an inner box whose sides are both over 29.7 um, which
would leave its test device out of reach.

signoff's LVS refuses a schematic that holds no device, so each ring cell holds
a test device at the centre of its inner box, drawn by Magic's generator with
guard 0 and with its body on the ring's net: an nfet_01v8_lvt of 1 um by
0.15 um in the p ring and a pfet_01v8_lvt of 1 um by 0.35 um in the n ring
(width by length, one finger). Its drain, gate and source are the ports D, G
and S. The kit generator's gate pads fall short of met1's minimum area, so
each is extended by 0.17 um of met1 away from the channel. The inner box must hold the
device with 0.5 um to spare on every side.

.. list-table:: Parameters of ``alnrfcells.guard.guard_ring``
   :header-rows: 1

   * - parameter
     - unit
     - default
     - refused
   * - kind
     -
     - p
     - anything but p or n
   * - inner_width, inner_height
     - um
     - 4.0, 4.0
     - anything but a number; off the 5 nm grid; below 1.98 x 2.92 um for the
       p ring or 2.29 x 3.01 um for the n ring, the test device's extent with
       0.5 um on every side; both sides over 29.7 um
   * - rows
     - licon rows
     - 1
     - anything but a whole number of at least 1

.. list-table:: Ports of the guard-ring cells, in the order D G S VSS (p ring) or D G S VDD (n ring)
   :header-rows: 1

   * - port
     - role
     - description
     - pin
   * - D
     - test
     - drain of the test device
     - met1, its drain strip
   * - G
     - test
     - gate of the test device
     - met1, its upper gate pad
   * - S
     - test
     - source of the test device
     - met1, its source strip
   * - VSS (p), VDD (n)
     - supply
     - the ring, and the body of the test device
     - met1, middle of the bottom side of the ring

.. list-table:: Sizes of the guard-ring cells
   :header-rows: 1

   * - cell
     - kind
     - inner box
     - licon rows
     - band width
     - test device
     - schematic
   * - ring_p_s
     - p, VSS
     - 4 x 4 um
     - 1
     - 0.29 um
     - nfet_01v8_lvt
     - xschem/primitives/ring_p.sch
   * - ring_p_m
     - p, VSS
     - 12 x 8 um
     - 1
     - 0.29 um
     - nfet_01v8_lvt
     - xschem/primitives/ring_p.sch
   * - ring_p_l
     - p, VSS
     - 30 x 16 um
     - 2
     - 0.63 um
     - nfet_01v8_lvt
     - xschem/primitives/ring_p.sch
   * - ring_n_s
     - n, VDD
     - 4 x 4 um
     - 1
     - 0.29 um
     - pfet_01v8_lvt
     - xschem/primitives/ring_n.sch
   * - ring_n_m
     - n, VDD
     - 12 x 8 um
     - 1
     - 0.29 um
     - pfet_01v8_lvt
     - xschem/primitives/ring_n.sch
   * - ring_n_l
     - n, VDD
     - 30 x 16 um
     - 2
     - 0.63 um
     - pfet_01v8_lvt
     - xschem/primitives/ring_n.sch

Guard-ring check
~~~~~~~~~~~~~~~~

The guard-ring check is the project's own layout check, written in KLayout
Python. ``make rings`` runs
``python3 -m alnrfcells.ringcheck --built build/gds`` on the GDS of every sized
cell, and ``make test`` runs it before pytest and signoff. A sized cell whose
GDS is missing fails. Other files are checked with
``python3 -m alnrfcells.ringcheck GDS...``.

The check flattens the top cell and takes as a ring every tap polygon whose
bounding box overlaps a device (diffusion, poly or a MIM top plate), so each
piece of a ring that has been cut in two is still judged. The kind is read from
the layout: an n-tap under nsdm inside n-well, or a p-tap under psdm outside
it. A ring passes when:

- the tap, and the li1 and met1 that touch it, each close a loop around the
  devices inside, within the ring's band, which runs from the tap's outer edge
  to its first inner edge on each side, so that a plate inside the ring cannot
  bridge a gap;
- no stretch of a side longer than 1 um is without licon;
- the tap's net, traced through licon, li1, mcon and the metals and vias,
  carries exactly one label, VSS for a p ring and VDD for an n ring;
- the li1 and met1 over the ring are on the tap's net.

Labels count on the drawing, pin and label purposes of li1 and met1 to met5. In
the tracing, a gate splits its diffusion, a resistor body (poly under 66/13)
does not conduct, and via3 over capm lands on the MIM top plate instead of
met3. Every device of the cell must also lie inside a ring. A ring must be
rectangular, because its band is taken between the tap's bounding box and its
first inner edge on each side, and a ring of another outline is reported open.

The command prints a line for each ring that passes
(``FILE: p ring (x1, y1) to (x2, y2): closed and tied to VSS``), a line for
each problem found, and a last line with the number of layouts that pass. It
exits with 1 when any layout fails. Each line of a problem names the file, and
the ring by its kind and outer box in um.

.. list-table:: Messages of the guard-ring check
   :header-rows: 1

   * - message
     - meaning
   * - LAYER is open at (x, y) um
     - the loop on tap, li or met1 is broken; on a ring in one piece the place
       lies inside the gap
   * - LAYER is missing from the ring
     - no shape of that layer touches the ring's tap
   * - licon leaves L um of the SIDE side without a contact, centred at (x, y) um
     - the longest stretch of that side without licon is over 1 um
   * - licon is missing from the SIDE side
     - that side has no licon on its tap
   * - is not tied: its net carries no label, NET expected
     - the ring's net reaches no label
   * - is tied to LABELS, NET expected
     - the ring's net carries another label, or more than one
   * - LAYER over the ring at (x, y) um is not joined to the tap
     - a piece of li1 or met1 on the ring is on another net
   * - kind cannot be read
     - the tap is under neither the implant and well of an n ring nor those of
       a p ring
   * - device at (x, y) um lies in no guard ring
     - a device outside every ring
   * - no such file; is empty (0 bytes); is not a GDS file; cannot be read as
       GDS; holds N top cells; holds no shapes; has no tap; no tap ring
       encloses a device
     - the layout cannot be judged, which fails

The fault ring_segment_removed of the primitives configuration shows that the
check finds an open ring. Its patch makes the ring generator leave out the top
band of pair_m's ring (tap, licon, li1, mcon and met1). signoff applies it to a
copy of the project, builds the layouts with ``make layouts``, runs
``make rings`` and expects the output to say that the tap is open. In the
.ci/run that gave the figures below, ``make rings`` passed 24 of 24 layouts,
and signoff passed the fault, whose command printed "tap is open at" and
exited with 2 (make's status when the check exits with 1).

The extracted wiring of an n ring grows with its area, because it includes the
capacitance from VDD, and so from the n-well, to the substrate. In the
extracted netlist of ring_n_l, 75 fF of the 76 fF lies there. The p rings read
under 1 fF at every size.

.. include:: primitives/figures_ring.rst
