.. Written by python3 doc/primitives/make.py build/signoff/primitives build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21'
   from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21 (run folder build/signoff/primitives, GDS folder build/gds).
   Edit the generator rather than this file.

Figures from the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21. The pictures are drawn by doc/primitives/make.py from the GDS files that the run read.

.. list-table:: Layout of the ring cells
   :header-rows: 1

   * - cell
     - area (um2)
     - extracted wiring (fF)
     - DRC
     - LVS
   * - ring_p_s
     - 23.33
     - 0.7690
     - pass
     - pass
   * - ring_p_m
     - 113.3
     - 0.7545
     - pass
     - pass
   * - ring_p_l
     - 551.7
     - 0.7658
     - pass
     - pass
   * - ring_n_s
     - 24.40
     - 5.058
     - pass
     - pass
   * - ring_n_m
     - 115.7
     - 18.18
     - pass
     - pass
   * - ring_n_l
     - 557.1
     - 75.87
     - pass
     - pass

.. figure:: primitives/ring_p_s.png
   :alt: layout of ring_p_s

   ring_p_s

.. figure:: primitives/ring_p_m.png
   :alt: layout of ring_p_m

   ring_p_m

.. figure:: primitives/ring_p_l.png
   :alt: layout of ring_p_l

   ring_p_l

.. figure:: primitives/ring_n_s.png
   :alt: layout of ring_n_s

   ring_n_s

.. figure:: primitives/ring_n_m.png
   :alt: layout of ring_n_m

   ring_n_m

.. figure:: primitives/ring_n_l.png
   :alt: layout of ring_n_l

   ring_n_l
