Crossings
=========

The specification's corners pair slow transistors with slow passives, cold and at low supply, and
fast with fast, hot and at high supply. The crossings that they leave out were run once with
``make crossings`` on commit c0aecf8, from the configuration crossings/addit_crossings.toml, which
CI does not run. The drawn core and detector are simulated from their extraction, the input and
output blocks from their schematics, and every run is at 0 dBm and 12.5 GHz. The tone figures are
read from settled records (drift 0.16 dB or less).

.. list-table:: Corners of the crossing runs
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - VDD
     - Temperature
   * - fast_hot_low
     - ff, HBT bcs
     - bcs
     - 1.425 V
     - 85 C
   * - slow_fast_passives
     - ss, HBT wcs
     - bcs
     - 1.425 V
     - -20 C
   * - fast_slow_passives
     - ff, HBT bcs
     - wcs
     - 1.575 V
     - 85 C
   * - tt_half_beta
     - tt, forward gain of the HBT halved (vbic_ibei doubled)
     - typical
     - 1.5 V
     - 27 C

.. list-table:: The macro (tone)
   :header-rows: 1

   * - Crossing
     - HRR (dB)
     - Worst spur
     - P3f0 (dBm)
     - Power (mW)
   * - fast_hot_low
     - 32.4
     - f0
     - -2.8
     - 29.0
   * - slow_fast_passives
     - 29.9
     - f0
     - -6.06
     - 25.2
   * - fast_slow_passives
     - 38.7
     - 5f0
     - -1.5
     - 34.3
   * - tt_half_beta
     - 33.7
     - f0
     - -4.6
     - 26.3

.. list-table:: The blocks in the macro's surroundings
   :header-rows: 1

   * - Crossing
     - A at D1, 0 dBm (V)
     - Fifth harmonic at D1 below A (dB)
     - Vos settling (ns)
     - Vos against the core's null (mV)
     - f0 floor at C3 (dB)
   * - fast_hot_low
     - 0.68
     - 51.9
     - 4.9
     - -23.3
     - 44.5
   * - slow_fast_passives
     - 0.65
     - 51.0
     - 5.2
     - -23.2
     - 40.3
   * - fast_slow_passives
     - 0.81
     - 50.7
     - 8.6
     - -1.6
     - 43.5

The Vos settling column comes from a later ``signoff sim`` run of the detector testbench alone at
the three crossings, on the working tree after commit b218a53, whose 24 ns record lets the final
value settle (Design failures, detector settling read against a moving final value). The first
run had read 4.3, 4.3 and 5.9 ns against a final value that was still moving.

Every block works at every crossing. Fast transistors with slow passives take 8.6 ns to settle
Vos against the detector's own row of 6 ns, as tt (6.7 ns) and slow (8.6 ns) do. That case
stands in signoff/pending beside the detector's row.
Slow transistors with fast passives miss two rows of the
specification narrowly, HRR at 29.9 dB against 30 dB and P3f0 at -6.06 dBm against -6 dBm. There
the detector sets Vos 23 mV below the core's own f0 null, because its gain follows the passives
while the null follows the transistors, and f0 limits HRR. Both misses stand in signoff/pending.
The neutralization junctions hold the f0 left at the core's null 40 dB or more below 3f0 at C3 at
every crossing, so the miss is one of Vos, not of the neutralization.

With half the forward gain at tt, HRR falls from 37.2 to 33.7 dB and P3f0 from -3.1 to -4.6 dBm.
The loss of output comes from the bias mirrors, which have no beta helpers (Design review, case
23).

The output block testbench, which still drives its block from stand-in current sources, gives
-1.0 to +2.9 dBm at the band edges at these crossings, so the output pair itself is not the limit.
