Noise bound of the input stage
==============================

rf_vga terminates its 50 ohm source with a shunt resistor RSH from RFIN to VSS and
drives the first stage's gate through a coupling capacitor CC of 4 pF, biased from
an ideal level through RB. The noise factor of such an input is

.. code-block:: text

   F = 1 + (T/T0) RS/RSH + vn^2/(4 k T0 RS) ((RS + RSH)/RSH)^2

where RS is 50 ohm, T0 is 290 K, T is the temperature of RSH and vn^2 is the first
stage's input-referred noise density at RFIN. The nf row allows 9 dB at every
corner, and 85 C is its worst temperature. This record sets out how the lowest
figure of such an input was found within the 300 uA supply row for three first
stages. Each stage has its own record in this folder (*Attempt: split-tail pair
driven on one gate*, *Attempt: one common-source device* and *Attempt: current-reuse
input*), and the three together leave the nf row standing unmet.

Current
-------

The first cut of the budget (*alnrfcells architecture*, section Budgets) gives 15 uA
to the bias, 35 uA to each of stages 2 to 4 and 45 uA to stage 5, 165 uA in all. At
the row itself that leaves 135 uA for the first stage, and at the budget's nominal
total of 275 uA, which keeps room for the mirrors' spread over 40 samples, it leaves
110 uA. The bounds are given at 135 uA, the most that the row allows. The figures at
110 uA are about 0.6 to 0.8 dB higher and are listed in each record.

Test circuits
-------------

Every test circuit uses the kit's devices and resistors with ideal bias. Ideal
sources and sinks, and the 1 uF capacitors that hold the sources of the common-source
and current-reuse devices, are bench elements only.

.. list-table::
   :header-rows: 1
   :widths: 16 28 34 22

   * - Topology
     - Deck
     - First stage
     - Load
   * - split pair
     - benches/noise_bound/split_pair.sp
     - two nfet_01v8_lvt of 0.15 um length and 4 um fingers, the input on one gate
       and the other gate on VB1 = 0.75 V, each source on an ideal sink of half the
       current, the sources joined by C_J (16 cap_mim_m3_1 units of 11 um, 3.98 pF),
       body on VSS
     - one res_xhigh_po (1.41 um wide) to VDD each side, drawn to drop 0.25 V at tt
   * - common source
     - benches/noise_bound/common_source.sp
     - one nfet_01v8_lvt of 0.15 um length, its source and body on an ideal sink of
       the whole current
     - one res_xhigh_po to VDD, drawn to drop 0.25 V at tt
   * - current reuse
     - benches/noise_bound/current_reuse.sp
     - an nfet_01v8_lvt (0.15 um) and a pfet_01v8_lvt (0.35 um) with joined drains,
       each gate behind its own CC and RB, each source and body on an ideal source of
       the whole current
     - one res_xhigh_po of 20 kohm to an ideal 0.6 V, standing for the stage's bias
       resistor; it carries no DC current

In every circuit RSH is eight res_high_po segments of 2.85 um in parallel, as in
resistors_l. CC is 16 cap_mim_m3_1 units of 11 um (3.98 pF) and RB is a
res_xhigh_po of 0.35 by 4 um (29 kohm at 85 C). Each output carries 40 fF for the
wiring and the next gate, and VDD is 1.2 V. No later stage is simulated.

Figures
-------

Each deck sweeps the device width and RSH at one corner. It prints, for every point,
the operating point, the gain, S11 and the noise figure in two forms:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - nf_db
     - the noise bench's NF, 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)), from
       .noise at 315 MHz on the output with the source resistor noiseless
   * - nf_loads_db
     - nf_db with the thermal noise of every res_xhigh_po body added by hand
   * - gain_db
     - the output (differential for the pair) over half the source's EMF at 315 MHz
   * - s11_db
     - the largest 20 log10 abs(S11) at 300, 315 and 330 MHz

ngspice gives the res_xhigh_po body no thermal noise (finding R10 of the design
review), so the deck adds it. The deck drives 1 A of AC across each body in turn,
takes the transimpedance to the output, and adds 4kT/R times its square, divided by
the square of the gain from the source, at the run's temperature. The body
resistance R is read on a copy of the resistor, held at the load's own DC current
for a load and at 10 mV for RB and the current-reuse load. The heads of the resistor
are ordinary resistors with noise, so they stay in .noise.

RSH is swept as its value at the run's corner, from 50 to 96 ohm. The driver keeps
the lowest figure among the points whose RSH lies in that range (the S11 row's range
for a real input) and whose S11 is at most -10 dB. The loads are drawn for their
value at tt, so they follow the res corner. They keep the kit's value at 85 C,
because the kit gives res_xhigh_po no temperature coefficient. The silicon's drift of
-14 % at 85 C raises the load term by a sixth, which moves the bounds by 0.1 dB or
less by the hand formula (``--load-drift 0.86``).

The corners are tt devices with res and cap typical at 85 C (tt_hot) and the four
85 C corners of the specification (ss_hot and ff_hot with res and cap low, sf_hot and
fs_hot with res and cap high). benches/noise_bound/bound.py puts the corner's model
lines from the combined library ahead of a deck, runs ngspice with one thread and
prints the lowest figures with their sizes, for example:

.. code-block:: text

   python3 benches/noise_bound/bound.py split_pair ss_hot 135

It fails when ngspice is missing, exits with an error, reports an error, or prints a
sweep with a missing or unreadable figure, and when no point is admissible.

Hand formula
------------

``alnrfcells.noise`` works out vn^2 from the gm/ID table (``make gmid``, read by
``alnrfcells.gmid``) at 85 C and the corner's process:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Topology
     - vn^2 at RFIN
   * - split pair
     - 2 4kT (gamma/gm + 1/(gm^2 RL)) / H^2, with gm of one device at half the
       current, because both devices' channel noise and both loads reach the
       differential output, which carries gm of the signal
   * - common source
     - 4kT (gamma/gm + 1/(gm^2 RL)) / H^2
   * - current reuse
     - 4kT (gamma_n gm_n + gamma_p gm_p + 1/RL) / (gm_n H_n + gm_p H_p)^2

gm is gm/ID times the device current at the VGS of the sweep point, the width is the
current over ID/W, and gamma is the table's channel-noise density over 4kT gm. H is
CC/(CC + Cin), where Cin is cgg W plus cgd W times the swing of the driven drain
(half the differential gain in the pair), and the gain follows from gm, gm/gds, RL
and the output capacitance (cdb, cgd and 40 fF). The sweep runs VGS from the gm/ID
peak upward in 10 mV steps (20 mV for each device of the current-reuse stage) and
RSH from 50 to 96 ohm in 1 ohm steps. S11 is worked out from RSH and the series
branches of CC and Cin, without the phase of the Miller part, so it is a little harsher than
the decks'. The pair is read at a reverse body bias of 0.2 V, since its sources sit
at 0.2 to 0.3 V in the decks near the bounds, and the other devices at none. The
figures without loads (nf_db), with the loads (nf_loads_db), and with the loads and
stage 2 of the budget (nf_next_db, a pair of 35 uA with 0.25 V loads at stage 1's
gm/ID) come from:

.. code-block:: text

   python3 -m alnrfcells.noise build/gmid/table.csv --need

By formula the bounds lie between 0.1 dB below and 0.55 dB above the decks' at the
five corners and at both currents. The current-reuse stage at fs_hot is the
farthest.

Results at 135 uA and 85 C
--------------------------

Width is each device's (nfet and pfet for current reuse), from the deck's sweep.
The worst corner is the one with the highest NF with the loads' noise.

.. list-table::
   :header-rows: 1
   :widths: 16 12 11 11 11 17 9 9

   * - Topology
     - Corner
     - .noise (dB)
     - with loads (dB)
     - by hand, with loads (dB)
     - Width (um)
     - RSH (ohm)
     - Gain (dB)
   * - split pair
     - tt_hot
     - 21.09
     - 21.73
     - 21.76
     - 192
     - 96.0
     - 11.2
   * - split pair
     - ss_hot (worst)
     - 21.22
     - 21.96
     - 21.88
     - 128
     - 95.6
     - 11.3
   * - common source
     - tt_hot
     - 15.57
     - 16.23
     - 16.43
     - 192 (256 for .noise alone)
     - 96.0
     - 12.2
   * - common source
     - ss_hot (worst)
     - 15.70
     - 16.45
     - 16.56
     - 192
     - 95.6
     - 11.4
   * - current reuse
     - tt_hot
     - 12.45
     - 12.50
     - 12.79
     - 256, 768
     - 96.0
     - 15.0
   * - current reuse
     - ff_hot (worst)
     - 12.66
     - 12.72
     - 12.81
     - 256, 768
     - 94.4
     - 14.4

By formula the worst corner of the current-reuse stage is fs_hot (13.08 dB), where
the deck gives 12.53 dB.

Later stages
------------

Stage 2 is not in the decks. By formula, stage 2 of the budget (35 uA) behind the
bound of each first stage raises the figure at 85 C to 23.0 to 23.6 dB behind the
pair, 19.7 to 21.1 dB behind the common-source device and 15.0 to 15.4 dB behind the
current-reuse stage. A first stage whose gain is set by its load drop (gm/ID times
0.25 V, about 13 dB) does not hide a 35 uA second stage.

What 9 dB needs
---------------

By the same formula at 85 C, with each first stage's own loads and RSH at most
96 ohm, 9 dB needs the currents below. With stage 2 held to a fifth of the first
stage's noise at RFIN, the first stage needs more, and stage 2 needs the current in
the last column. Each cell gives tt_hot first and then the topology's worst corner
by formula (ss_hot for the pair and the common-source device, fs_hot for current
reuse).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Topology
     - First stage alone
     - First stage, stage 2 at a fifth
     - Stage 2 at a fifth
   * - split pair
     - 6.8 and 7.3 mA
     - 9.0 and 9.5 mA
     - 5.1 and 6.6 mA
   * - common source
     - 1.48 and 1.55 mA
     - 1.88 and 2.00 mA
     - 3.8 and 4.9 mA
   * - current reuse
     - 0.63 and 0.66 mA
     - 0.85 and 0.92 mA
     - 0.42 and 0.43 mA

The least of these, a current-reuse input of about 0.9 mA followed by a second stage
of about 0.43 mA, is more than four times the row. 9 dB at 85 C is out of reach of a
shunt-matched input within 300 uA, as the plan expected. The plan's estimate of
about 0.5 mA for a current-reuse input covers the first stage alone, which needs
0.63 to 0.66 mA with the kit's numbers.

Assumptions
-----------

- Bias is ideal: ideal sinks and sources set the currents, and the gate levels are
  ideal. The mirrors, the tail switches and the VB1 replica add noise and take
  headroom that the decks leave out, so the bounds are optimistic.
- The first stage is alone. Stage 2 adds the noise given above.
- RSH is swept as its value at each corner. A drawn RSH moves by about 15 % over the
  corners and must hold the S11 range at all of them, so it sits below 96 ohm at
  some, and the figure there is a little higher.
- Lengths are fixed at the pair primitive's 0.15 um and the ladder's 0.35 um, and
  CC at 4 pF. An nfet length of 0.25 um moves the bounds by less than 0.1 dB by
  formula (``--length-n 0.25``).
- The kit's channel-noise factor for nfet_01v8_lvt at 0.15 um and 85 C is 1.3 to
  1.4 near the bounds (the table's gamma and the decks agree), well above the
  long-channel 2/3, and pfet_01v8_lvt's is about 0.6.
