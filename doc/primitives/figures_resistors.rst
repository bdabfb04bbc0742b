.. Written by python3 doc/primitives/make.py build/signoff/primitives build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21'
   from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21 (run folder build/signoff/primitives, GDS folder build/gds).
   Edit the generator rather than this file.

Figures from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21. The pictures are drawn by doc/primitives/make.py from the GDS files that the run read.

.. list-table:: Testbench benches/resistors.sp, resistor_match at 9 corners
   :header-rows: 1

   * - cell
     - tt (%)
     - worst (%)
     - corner
     - limit (%)
     - R_A at tt (ohm)
     - R_B at tt (ohm)
   * - resistors_s
     - 0.002866
     - 0.003374
     - ss_hot
     - at most 0.5
     - 10120
     - 10120
   * - resistors_m
     - 0.0002739
     - 0.0003223
     - ff_hot
     - at most 0.5
     - 13040
     - 13040
   * - resistors_l
     - 0.07670
     - 0.09117
     - sf_cold
     - at most 0.5
     - 143.1
     - 143.2

.. list-table:: Testbench benches/resistors.sp, R_A at each corner (ohm)
   :header-rows: 1

   * - cell
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - highest / lowest
   * - resistors_s
     - 10120
     - 11600
     - 8597
     - 11600
     - 8597
     - 8615
     - 11580
     - 8615
     - 11580
     - 1.350
   * - resistors_m
     - 13040
     - 14990
     - 11090
     - 14990
     - 11090
     - 11090
     - 14990
     - 11090
     - 14990
     - 1.353
   * - resistors_l
     - 143.1
     - 157.9
     - 125.8
     - 159.1
     - 126.7
     - 120.4
     - 166.4
     - 120.4
     - 166.4
     - 1.382

.. list-table:: Layout of the resistors cells
   :header-rows: 1

   * - cell
     - area (um2)
     - extracted wiring (fF)
     - DRC
     - LVS
   * - resistors_s
     - 67.09
     - 5.809
     - pass
     - pass
   * - resistors_m
     - 196.0
     - 15.51
     - pass
     - pass
   * - resistors_l
     - 345.0
     - 37.96
     - pass
     - pass

.. figure:: primitives/resistors_s.png
   :alt: layout of resistors_s

   resistors_s

.. figure:: primitives/resistors_m.png
   :alt: layout of resistors_m

   resistors_m

.. figure:: primitives/resistors_l.png
   :alt: layout of resistors_l

   resistors_l
