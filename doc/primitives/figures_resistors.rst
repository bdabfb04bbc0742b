.. Written by python3 doc/primitives/make.py /tmp/ci-clone/build/signoff/primitives /tmp/ci-clone/build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit d32a74b, 2026-12-20'
   from the signoff run of the primitives configuration in .ci/run on a clean clone of commit d32a74b, 2026-12-20 (run folder /tmp/ci-clone/build/signoff/primitives, GDS folder /tmp/ci-clone/build/gds).
   Edit the generator rather than this file.

Figures from the signoff run of the primitives configuration in .ci/run on a clean clone of commit d32a74b, 2026-12-20. The pictures are drawn by doc/primitives/make.py from the GDS files that the run read.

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
