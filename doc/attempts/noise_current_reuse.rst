Attempt: current-reuse input
============================

An nfet_01v8_lvt of 0.15 um length and a pfet_01v8_lvt of 0.35 um length were tried
on one shared current, their drains joined at the output and each gate driven from
RFIN through its own 4 pF coupling capacitor, so both transconductances take the
signal. The output is held at 0.6 V by a 20 kohm res_xhigh_po that stands for the
stage's bias resistor. The bias is ideal: equal ideal sources with 1 uF on each
source, each body tied to its source, stand for sources on VSS and VDD, and the gate
levels are ideal. The output sits near mid-supply, so this stage could not drive the
DC-coupled chain directly. The test circuit and the method are described in *Noise
bound of the input stage*.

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
     - Width, nfet and pfet (um)
     - RSH (ohm)
     - Gain (dB)
   * - tt_hot
     - 12.45
     - 12.50
     - 12.79
     - 256, 768
     - 96.0
     - 15.0
   * - ff_hot, the worst
     - 12.66
     - 12.72
     - 12.81
     - 256, 768
     - 94.4
     - 14.4

At the budget's nominal 110 uA the deck gives 13.16 dB at tt_hot and 13.38 dB at
ff_hot, with the loads' noise. By the hand formula the worst corner is fs_hot, at
13.08 dB, where the deck gives 12.53 dB. The figures were made by:

.. code-block:: text

   python3 benches/noise_bound/bound.py current_reuse CORNER 135
   python3 -m alnrfcells.noise build/gmid/table.csv

Why it stops there
------------------

Sharing the current adds the pfet's transconductance, about 14.6 /V at the bound, to
the nfet's, and the pfet's channel-noise factor is only about 0.6, so this is the
lowest figure of the three. The pfet has to be wide to reach its gm/ID, and two
gates on RFIN load the input, so beyond about 768 um of pfet the capacitive division
and S11 take back what gm gives. By the hand formula this stage needs 0.63 mA at
tt_hot and 0.66 mA at fs_hot to reach 9 dB on its own, and 0.85 to 0.92 mA with a
second stage held to a fifth of its noise, which then needs about 0.43 mA itself.
The nf row stays unmet with this input by about 3.7 dB.
