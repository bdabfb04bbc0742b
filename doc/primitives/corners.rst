.. Written by python3 doc/primitives/make.py build/signoff/primitives build/gds --run 'the signoff run of the primitives configuration in .ci/run on a clean clone of commit 2bb5b82, 2026-12-21'
   from signoff/primitives.limits.toml.
   Edit the generator rather than this file.

.. list-table:: Corners of the specification
   :header-rows: 1

   * - corner
     - process
     - temperature
     - VDD
     - res
     - cap
   * - tt
     - tt
     - 27 C
     - 1.2 V
     - typical
     - typical
   * - ss_cold
     - ss
     - -40 C
     - 1.2 V
     - high
     - high
   * - ss_hot
     - ss
     - 85 C
     - 1.2 V
     - low
     - low
   * - ff_cold
     - ff
     - -40 C
     - 1.2 V
     - high
     - high
   * - ff_hot
     - ff
     - 85 C
     - 1.2 V
     - low
     - low
   * - sf_cold
     - sf
     - -40 C
     - 1.2 V
     - low
     - low
   * - sf_hot
     - sf
     - 85 C
     - 1.2 V
     - high
     - high
   * - fs_cold
     - fs
     - -40 C
     - 1.2 V
     - low
     - low
   * - fs_hot
     - fs
     - 85 C
     - 1.2 V
     - high
     - high
