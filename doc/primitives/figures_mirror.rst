.. Written by python3 doc/primitives/make.py build/signoff/primitives build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21'
   from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21 (run folder build/signoff/primitives, GDS folder build/gds).
   Edit the generator rather than this file.

Figures from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21. The pictures are drawn by doc/primitives/make.py from the GDS files that the run read.

.. list-table:: Testbench benches/mirror.sp, mirror_ratio at 9 corners and the sigma of ratio_error_signed_pct_CELL over the samples at tt
   :header-rows: 1

   * - cell
     - tt (%)
     - worst (%)
     - corner
     - limit (%)
     - sigma, 40 samples at tt (%)
   * - mirror_s
     - 0.1230
     - 0.1429
     - ff_cold
     - at most 1
     - 6.974
   * - mirror_m
     - 0.05990
     - 0.06985
     - fs_cold
     - at most 1
     - 2.888
   * - mirror_l
     - 0.02978
     - 0.03520
     - ff_cold
     - at most 1
     - 1.392

.. list-table:: Layout of the mirror cells
   :header-rows: 1

   * - cell
     - area (um2)
     - extracted wiring (fF)
     - DRC
     - LVS
   * - mirror_s
     - 94.12
     - 18.29
     - pass
     - pass
   * - mirror_m
     - 224.1
     - 46.91
     - pass
     - pass
   * - mirror_l
     - 309.5
     - 53.48
     - pass
     - pass

.. figure:: primitives/mirror_s.png
   :alt: layout of mirror_s

   mirror_s

.. figure:: primitives/mirror_m.png
   :alt: layout of mirror_m

   mirror_m

.. figure:: primitives/mirror_l.png
   :alt: layout of mirror_l

   mirror_l
