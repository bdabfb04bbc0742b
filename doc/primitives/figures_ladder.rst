.. Written by python3 doc/primitives/make.py /tmp/ci-clone/build/signoff/primitives /tmp/ci-clone/build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit d32a74b, 2026-12-20'
   from the signoff run of the primitives configuration in .ci/run on a clean clone of commit d32a74b, 2026-12-20 (run folder /tmp/ci-clone/build/signoff/primitives, GDS folder /tmp/ci-clone/build/gds).
   Edit the generator rather than this file.

Figures from the signoff run of the primitives configuration in .ci/run on a clean clone of commit d32a74b, 2026-12-20. The pictures are drawn by doc/primitives/make.py from the GDS files that the run read.

.. list-table:: Testbench benches/ladder.sp, ladder_step at 9 corners
   :header-rows: 1

   * - cell
     - tt (%)
     - worst (%)
     - corner
     - limit (%)
     - R at 011, tt (kohm)
     - R at 001, tt (kohm)
     - R at 000, tt (kohm)
   * - ladder_s
     - 43.84
     - 42.84
     - ff_cold
     - at least 10
     - 101.5
     - 43.48
     - 24.42
   * - ladder_m
     - 35.46
     - 35.09
     - ff_cold
     - at least 10
     - 51.05
     - 24.68
     - 15.93
   * - ladder_l
     - 55.18
     - 55.09
     - ff_cold
     - at least 10
     - 23.36
     - 5.988
     - 2.684

.. list-table:: Layout of the ladder cells
   :header-rows: 1

   * - cell
     - area (um2)
     - extracted wiring (fF)
     - DRC
     - LVS
   * - ladder_s
     - 44.57
     - 13.39
     - pass
     - pass
   * - ladder_m
     - 33.56
     - 10.23
     - pass
     - pass
   * - ladder_l
     - 53.41
     - 17.82
     - pass
     - pass

.. figure:: primitives/ladder_s.png
   :alt: layout of ladder_s

   ladder_s

.. figure:: primitives/ladder_m.png
   :alt: layout of ladder_m

   ladder_m

.. figure:: primitives/ladder_l.png
   :alt: layout of ladder_l

   ladder_l
