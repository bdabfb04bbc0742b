Attempt: split-tail pair driven on one gate
===========================================

The design's own first stage was tried as the shunt-matched input. It is a pair of
nfet_01v8_lvt of 0.15 um length with the input on one gate through CC and the other
gate on VB1, res_xhigh_po loads dropping 0.25 V, and a tail split into two sinks
joined by C_J. The bias is ideal: the sinks are ideal current sinks and VB1 is an
ideal 0.75 V. The test circuit and the method are described in *Noise bound of the
input stage*.

Result
------

The stage was given 135 uA, the most that the supply row leaves after the budget's
later stages and bias. At 85 C:

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 16 14 10 10

   * - Corner
     - .noise (dB)
     - with loads (dB)
     - by hand, with loads (dB)
     - Width a device (um)
     - RSH (ohm)
     - Gain (dB)
   * - tt_hot
     - 21.09
     - 21.73
     - 21.76
     - 192
     - 96.0
     - 11.2
   * - ss_hot, the worst
     - 21.22
     - 21.96
     - 21.88
     - 128
     - 95.6
     - 11.3

At the budget's nominal 110 uA the deck gives 22.51 dB at tt_hot and 22.73 dB at
ss_hot, with the loads' noise. The figures were made by:

.. code-block:: text

   python3 benches/noise_bound/bound.py split_pair CORNER 135
   python3 -m alnrfcells.noise build/gmid/table.csv

Why it stops there
------------------

Both devices' channel noise reaches the differential output while only one device
takes the signal, so the input-referred noise is four times that of one device with
the same total current. At 85 C gm/ID reaches only about 19.5 /V at the bound, and
the kit's channel-noise factor is about 1.34 there. Widening the pair beyond about
130 to 190 um a device gains nothing, because the gate capacitance divides the signal
against CC and the output capacitance takes the gain, and RSH cannot rise above
96 ohm without breaking S11. The figure then falls only with current. By the hand
formula this stage needs 6.8 mA at tt_hot and 7.3 mA at ss_hot to reach 9 dB on its
own, about fifty times its share of the row. The nf row stays unmet with this input
by about 13 dB.
