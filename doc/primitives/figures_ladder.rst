.. Written by python3 doc/primitives/make.py build/signoff/primitives build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21'
   from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21 (run folder build/signoff/primitives, GDS folder build/gds).
   Edit the generator rather than this file.

Figures from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21. The pictures are drawn by doc/primitives/make.py from the GDS files that the run read.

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

.. list-table:: Testbench benches/ladder.sp, R at 000 at each corner (kohm)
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
   * - ladder_s
     - 24.42
     - 45.49
     - 29.53
     - 20.20
     - 18.68
     - 64.53
     - 32.06
     - 19.09
     - 18.53
     - 3.483
   * - ladder_m
     - 15.93
     - 29.28
     - 20.69
     - 12.53
     - 11.87
     - 41.81
     - 21.73
     - 12.41
     - 12.34
     - 3.523
   * - ladder_l
     - 2.684
     - 4.124
     - 3.335
     - 2.154
     - 2.204
     - 4.893
     - 3.403
     - 2.187
     - 2.295
     - 2.271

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
