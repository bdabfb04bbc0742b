.. Written by python3 doc/primitives/make.py build/signoff/primitives build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21'
   from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21 (run folder build/signoff/primitives, GDS folder build/gds).
   Edit the generator rather than this file.

Figures from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21. The pictures are drawn by doc/primitives/make.py from the GDS files that the run read.

.. list-table:: Testbench benches/pair.sp, pair_offset at 9 corners and the sigma of offset_signed_uv_CELL over the samples at tt
   :header-rows: 1

   * - cell
     - tt (uV)
     - worst (uV)
     - corner
     - limit (uV)
     - sigma, 40 samples at tt (uV)
   * - pair_s
     - 6.749
     - 6.854
     - ff_cold
     - at most 100
     - 7451
   * - pair_m
     - 22.52
     - 22.75
     - fs_cold
     - at most 100
     - 3228
   * - pair_l
     - 10.78
     - 10.90
     - fs_cold
     - at most 100
     - 2926
   * - pair_split_s
     - 2.816
     - 2.909
     - ss_cold
     - at most 100
     - 5857
   * - pair_split_m
     - 26.05
     - 26.32
     - fs_cold
     - at most 100
     - 3338
   * - pair_split_l
     - 13.63
     - 13.77
     - fs_cold
     - at most 100
     - 2407

.. list-table:: Layout of the pair cells
   :header-rows: 1

   * - cell
     - area (um2)
     - extracted wiring (fF)
     - DRC
     - LVS
   * - pair_s
     - 85.54
     - 16.63
     - pass
     - pass
   * - pair_m
     - 144.8
     - 35.56
     - pass
     - pass
   * - pair_l
     - 217.0
     - 59.44
     - pass
     - pass
   * - pair_split_s
     - 108.6
     - 23.01
     - pass
     - pass
   * - pair_split_m
     - 203.4
     - 51.87
     - pass
     - pass
   * - pair_split_l
     - 334.3
     - 91.44
     - pass
     - pass

.. figure:: primitives/pair_s.png
   :alt: layout of pair_s

   pair_s

.. figure:: primitives/pair_m.png
   :alt: layout of pair_m

   pair_m

.. figure:: primitives/pair_l.png
   :alt: layout of pair_l

   pair_l

.. figure:: primitives/pair_split_s.png
   :alt: layout of pair_split_s

   pair_split_s

.. figure:: primitives/pair_split_m.png
   :alt: layout of pair_split_m

   pair_split_m

.. figure:: primitives/pair_split_l.png
   :alt: layout of pair_split_l

   pair_split_l
