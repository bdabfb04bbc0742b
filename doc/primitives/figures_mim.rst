.. Written by python3 doc/primitives/make.py /tmp/ci-clone/build/signoff/primitives /tmp/ci-clone/build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit d32a74b, 2026-12-20'
   from the signoff run of the primitives configuration in .ci/run on a clean clone of commit d32a74b, 2026-12-20 (run folder /tmp/ci-clone/build/signoff/primitives, GDS folder /tmp/ci-clone/build/gds).
   Edit the generator rather than this file.

Figures from the signoff run of the primitives configuration in .ci/run on a clean clone of commit d32a74b, 2026-12-20. The pictures are drawn by doc/primitives/make.py from the GDS files that the run read.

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
