HRR of the mismatch run
=======================

The row hrr_mismatch holds the worst HRR of 16 fixed-seed mismatch samples at tt and 0 dBm to
27 dB. Through attempt 3, on the extracted core and detector, the worst sample (seed 11) read
26.7 dB, limited by 2f0, while the nominal run read 37 dB, limited by 5f0. Three of the 16 samples
were limited by 2f0 and most of the others by f0. Attempt 4 meets the row with 35.7 dB.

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
       2f0 trap across the output counted in the 3f0 tuning.
   * - 3
     - A series 2f0 trap (an inductor of Q 5 at 25 GHz with a MIM), either across the output with
       the output capacitors retuned or across C3 with the C3 trimming capacitor retuned. Run by
       hand on copies of the tone runs of the ``make check`` run on commit b91ab0f (sample 11, tt,
       slow, and fast at -5 dBm). Across the output with 1.0, 1.6 and 2.4 nH, and across C3 with
       1.6 and 2.4 nH.
     - 32.8, 31.3 and 30.1 dB across the output, 35.8 and 34.6 dB across C3
     - Every trap that meets the row costs hrr_input_range its margin at fast and -5 dBm, where
       HRR is 25.6 dB without a trap, limited by f0. Across the output the trap's loss at 3f0
       takes 0.35 to 0.56 dB off the 3f0 line there (24.9 dB with 1.6 nH, 25.2 dB with 2.4 nH).
       Across C3 it also raises f0 to 13 to 14 mV (22.1 to 24.0 dB). With 1.0 nH the output at
       slow falls to -5.9 dBm. A 2.4 nH trap would be more than twice the largest inductor of the
       macro for 0.2 dB of margin, so no trap was kept. The f0 line at fast (33 mV at C3 at a
       phase near 53 degrees at every drive) is what must fall first.
   * - 4
     - A series trap at 2f0 (2 nH with the network's Q of 5, and a 20 fF MIM) across the output
       pair's bases, sized on copies of samples 11 and 13, which read 34.6 and 36.3 dB with it.
       Across the bases, below 25 GHz it adds to the base capacitance, so it lowers f0 reaching the
       output pair, where a trap at C3 raised it. It came with the detector, input and output
       changes of the same commit (doc/attempts/p3f0_band.rst).
     - 35.7 dB (seed 16, 5f0; ``signoff sim`` of the tone testbench with 48 samples on commit
       19c3461, 14 ns record)
     - Met.

Where the 2f0 comes from
------------------------

Samples 11 and 13 were rerun with one change at a time on copies of the tt run of commit a44fafe,
and the 2f0 phasor at C3 of all 16 samples was fitted against each instance's drawn area. The
kit's draw scales each instance's area, and with it the emitter resistance, so near the quad's
current peaks a 10% larger area moves VBE by 7.3 mV rather than 2.5 mV. One quad pair with a 10%
area step gives 3.8 mV (Q1 and Q2) or 5.7 mV (Q3 and Q4) of 2f0 at C3, and in sample 11 both pairs
were drawn the same way. The neutralizers, the input pair, the output pair and the detector
followers each give under 1 mV per 10%. The output pair, which limits, passes 2f0 at 0.6 of its
gain at 3f0.

The 48 samples
--------------

The run behind attempt 4 drew 48 samples: the row's 16 seeds and 32 more, which were never tuned
on. Note that the draw of a seed is not the draw it was on commit a44fafe, because the kit draws
one area a device in the netlist's order and the input and output blocks now have other devices.
Samples 11 and 13 of this run are therefore not those of the attempts above.

.. list-table::
   :header-rows: 1

   * - Samples
     - Worst HRR (dB)
     - Median (dB)
     - Limited by
   * - the row's 16 seeds
     - 35.7 (seed 16)
     - 40.7
     - f0, 2f0 or 5f0
   * - 32 more seeds
     - 34.2 (seed 40)
     - 40.5
     - f0, 2f0 or 5f0
   * - all 48
     - 34.2
     - 40.6 (standard deviation 2.2)
     - none under 30 dB

The largest 2f0 at C3 is 18.8 mV (seed 40), which the trap holds 34.2 dB under 3f0 at the load.
Every sample's record settles within 0.12 dB over its last 4 ns.

Merged units
------------

The extraction merges the two drawn Nx = 2 units of each quad device into one nx = 4 instance, and
the kit draws one area for each instance, so each extracted quad device gets the full 10% where two
separate units would average to about 7%. The row is judged on the extraction, so its samples see
about 1.4 times the quad offsets that the schematic's units would. The units were not made separate
instances: the design has no reason of its own for it, the thermal loop gain of a unit is about
0.3, so there is no hogging to guard against, and in a quasi-static model of the core with its
emitter resistance, per-unit emitter ballast made 2f0 about 3 dB more sensitive to the area draw.
