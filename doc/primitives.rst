alnrfcells primitives
=====================

The primitives are the layout cells from which rf_vga is assembled: an
interdigitated nfet pair in a common-source and a split-source form, an nfet
current mirror, a segmented resistor array and a MIM capacitor array. Each is a
Python function of the alnrfcells package. The function draws its devices with
Magic's sky130 generators, places and routes them with klayout.db, and returns
one layout cell whose ports are labelled on metal, together with the port order
of the matching SPICE subcircuit. A parameter set that the kit or the drawing
cannot take is refused with an exception before Magic is started.

The sized cells of release 1 are listed in ``alnrfcells.cells.SIZES`` and are
built into build/gds by ``python3 -m alnrfcells``. Each cell has an xschem
wrapper symbol in xschem/primitives, against which netgen checks its layout, and
each family has one ngspice testbench in benches/ that holds all of its sizes.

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

The switched-PMOS ladder (ladder_s, ladder_m, ladder_l) and the guard-ring cells
(ring_p_s, ring_p_m, ring_p_l, ring_n_s, ring_n_m, ring_n_l) are not described
in this edition. Their sections will be added when the cells are in the library.

Conventions
-----------

Sizes are given in micrometres and must lie on the 5 nm manufacturing grid.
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
cell over those samples, worked out by the reader of benches/sigma.py from the
run's sample logs. signoff itself reports the two sigma rows (pair_offset_sigma
and mirror_ratio_sigma) as not measured, because it takes one value a sample
while these testbenches print one for each cell, and signoff/pending lists this
as a tool limitation. These rows are stretch rows and have no limit. The
resistor and MIM testbenches run no mismatch samples.

The figure tables and the layout pictures below are written by
doc/primitives/make.py from one signoff run, named above each table, and are
committed with it. The generator reads every figure through the reader of
benches/sigma.py and stops on a missing or unreadable log, or on a log that
prints a figure a different number of times than the testbench has cells. It
holds the worst value of each row to the figure in the run's own report, and it
draws a picture only from a GDS file whose SHA-256 the run recorded as one of its
inputs. The DRC and LVS columns give the status of signoff's items for the cell
in the same run. The figures are refreshed with ``make doc RUN='...'`` after a
named run, where RUN describes that run.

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
S1, S2, D2). Each gate has one met2 track above the row and one below: G1 takes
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
       track over the channel would be narrower than 0.26 um
   * - l
     - um
     - 0.15
     - below 0.15 um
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
0.25 mV steps finds the input at which V(D1) equals V(D2). offset_signed_uv is
the source in series with G1 that an ideal pair would need to give the same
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
substrate ring. A device with an odd number of units takes the centre of the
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
       channel would be narrower than 0.29 um
   * - l
     - um
     - 0.5
     - below 0.15 um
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
       switch narrower than 0.98 um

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

The testbench feeds 10 uA into IN from VDD. A voltage-controlled source holds
each output at the voltage of IN, and a 0 V source reads its current. The
outputs of mirror_m reach the held node through a testbench switch of the
replica's device, ratio times the replica's width, gate at VDD.
ratio_error_pct, the figure of the mirror_ratio row, is the largest magnitude
over the outputs of Iout / (ratio x Iin) - 1, and ratio_error_signed_pct is the
signed error of OUT1. The testbench stops when IN sits outside the supply or an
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

Segment sizes must be multiples of 10 nm, because Magic draws a segment centred
on its origin and an odd multiple of 5 nm comes out 5 nm larger. The fixed-width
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

The array holds cap_mim_m3_1 units of one size in a grid, split into two or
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
The array draws no substrate ring of its own.

.. list-table:: Parameters of ``alnrfcells.mim.mim``
   :header-rows: 1

   * - parameter
     - unit
     - default
     - refused
   * - w, l
     - um
     - 5.0, 5.0
     - below 2 um or above 30 um (the kit's bounds)
   * - counts
     - units a capacitor
     - (2, 2)
     - fewer than two capacitors, a count that is not a whole number of at
       least 1, or counts that cannot be placed point-symmetrically with at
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
     - both plates of every dummy unit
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

The testbench instances each array once a capacitor and drives only that
capacitor's top plate, with 1 V ac at 1 MHz, while every other plate is at ac
ground. Ck is the current into a 0 V source at Bk divided by 2 pi f. The top
plates sit at VDD and the bottom plates and VSS at 0 V. 1 MHz lies over three
decades below the corner of the plates' wiring, so the series resistance moves
Ck by less than 1e-7. ratio_error_pct, the figure of the mim_ratio row, is the
largest magnitude over the capacitors k of (Ck / C1) / (nk / n1) - 1. The
testbench stops when a capacitance lies outside half to twice its drawn value,
which means an open or shorted plate.

.. include:: primitives/figures_mim.rst
