Attempt: one common-source device
=================================

A single nfet_01v8_lvt of 0.15 um length in common source was tried with the whole
current of the first stage, behind the same shunt match, CC and RB as the pair. Its
load is one res_xhigh_po to VDD dropping 0.25 V, the level that the DC-coupled next
stage needs at its gate. The bias is ideal: an ideal sink with 1 uF on the source,
the body tied to the source, stands for a source on VSS, and the gate level is ideal.
The stage is single-ended, so a real amplifier would still need the single-ended to
differential conversion in a later stage. The test circuit and the method are
described in *Noise bound of the input stage*.

Result
------

With 135 uA at 85 C:

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 16 14 10 10

   * - Corner
     - .noise (dB)
     - with loads (dB)
     - by hand, with loads (dB)
     - Width (um)
     - RSH (ohm)
     - Gain (dB)
   * - tt_hot
     - 15.57
     - 16.23
     - 16.43
     - 192
     - 96.0
     - 12.2
   * - ss_hot, the worst
     - 15.70
     - 16.45
     - 16.56
     - 192
     - 95.6
     - 11.4

At the budget's nominal 110 uA the deck gives 16.97 dB at tt_hot and 17.19 dB at
ss_hot, with the loads' noise. With 285 uA, every microamp of the row but the bias,
it gives 13.66 dB at tt_hot and 13.91 dB at ss_hot. The figures were made by:

.. code-block:: text

   python3 benches/noise_bound/bound.py common_source CORNER 135
   python3 -m alnrfcells.noise build/gmid/table.csv

Why it stops there
------------------

One device removes the pair's factor of four, which is worth about 5.5 dB, and
nothing more is left to gain at this current. gm/ID stays near 18.7 /V at the bound,
the channel-noise factor is about 1.39, and widening the device beyond about 200 um
loses more to the capacitive divider at the gate and to S11 than it gains in gm. By
the hand formula this stage needs 1.48 mA at tt_hot and 1.55 mA at ss_hot to reach
9 dB on its own. The nf row stays unmet with this input by about 7.5 dB.
