.. Written by python3 doc/primitives/make.py build/signoff/primitives build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21'
   from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21 (run folder build/signoff/primitives, GDS folder build/gds).
   Edit the generator rather than this file.

Figures from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21. The pictures are drawn by doc/primitives/make.py from the GDS files that the run read.

.. list-table:: Testbench benches/mim.sp, mim_ratio at 9 corners
   :header-rows: 1

   * - cell
     - tt (%)
     - worst (%)
     - corner
     - limit (%)
   * - mim_s
     - 0.01399
     - 0.01617
     - ss_hot
     - at most 1
   * - mim_m
     - 0.003191
     - 0.003628
     - ss_hot
     - at most 1
   * - mim_l
     - 0.001839
     - 0.002089
     - ss_hot
     - at most 1

.. list-table:: Layout of the mim cells
   :header-rows: 1

   * - cell
     - area (um2)
     - extracted wiring (fF)
     - DRC
     - LVS
   * - mim_s
     - 1191
     - 64.18
     - pass
     - pass
   * - mim_m
     - 5311
     - 380.4
     - pass
     - pass
   * - mim_l
     - 11010
     - 869.5
     - pass
     - pass

.. figure:: primitives/mim_s.png
   :alt: layout of mim_s

   mim_s

.. figure:: primitives/mim_m.png
   :alt: layout of mim_m

   mim_m

.. figure:: primitives/mim_l.png
   :alt: layout of mim_l

   mim_l
