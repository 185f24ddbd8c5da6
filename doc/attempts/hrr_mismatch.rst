HRR of the mismatch run
=======================

The row hrr_mismatch holds the worst HRR of 16 fixed-seed mismatch samples at tt and 0 dBm to
27 dB. On the extracted core and detector the worst sample (seed 11) reads 26.7 dB, limited by
2f0, while the nominal run reads 37 dB, limited by 5f0. Three of the 16 samples are limited by
2f0 and most of the others by f0.

In sample 11 the 2f0 line is 14 mV at the output against 0.9 mV in the nominal run, and it is
already there at C3 in differential mode (23 mV against 1.4 mV). The common mode at D1 and the
2f0 difference between the core's bases are the same as in the nominal run, so the even harmonic
is made inside the quad: a VBE offset between the two devices of a hard-driven pair shifts its
crossings and turns part of its current into 2f0. The kit's statistical model draws a 10% area
error for each npn13G2 instance whatever its size, and the extraction merges the two drawn units of
each quad device into one instance, so each device of the extracted quad gets the full 10% where
the schematic, with two units a device, gets about 7%.

For comparison, the same 16 seeds on the schematic blocks (``signoff sim`` with ``--schematic`` on
commit 20fa174) give 28.6 dB in the worst sample, limited by f0, because Vos is centred for the
extracted blocks and sits off the schematic core's null. That run is information only: the row
is judged on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - Attempt
     - Change
     - Worst sample
     - Why it fell short
   * - 1
     - The design as it stands, with the drawn quad in common centroid and two units a device.
     - 26.7 dB (the README's results table)
     - The extraction merges the units, and the 2f0 that a pair's offset makes reaches the output
       through both 3f0 tanks.
   * - 2
     - The 2f0 tail inductor changed from 0.6 nH to 0.3 nH and to 1.2 nH, to see whether the
       2f0 swing of the common emitter (about 50 mV) carries the offset into 2f0. Sample 11 was
       rerun by hand on the design of commit 357fd06.
     - 26.5 and 26.6 dB, against 26.6 dB with 0.6 nH
     - The 2f0 line did not move, so the tail node is not the path. A fix must either reduce the
       offsets the model sees or reject 2f0 between the core and the output, for example a series
       2f0 trap across the output counted in the 3f0 tuning. That trap is a change to the
       architecture and has not been tried.
