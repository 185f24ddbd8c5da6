Crossings
=========

The specification's corners pair slow transistors with slow passives, cold and at low supply, and
fast with fast, hot and at high supply. The crossings that they leave out were run once with
``make crossings`` on commit 19c3461 (with the tone testbench's record at 14 ns), from the
configuration crossings/addit_crossings.toml, which CI does not run. The drawn core and detector are simulated from their extraction, the input and
output blocks from their schematics, and every run is at 0 dBm and 12.5 GHz. The tone figures are
read from settled records (drift 0.08 dB or less).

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
     - A at D1 (V)
     - Vos (mV)
     - f0 at C3 (mV)
     - Power (mW)
   * - fast_hot_low
     - 41.9
     - 5f0
     - -1.49
     - 0.80
     - 234
     - 4.3
     - 34.1
   * - slow_fast_passives
     - 37.5
     - 5f0
     - -3.12
     - 0.79
     - 216
     - 8.4
     - 31.0
   * - fast_slow_passives
     - 37.3
     - f0
     - -0.55
     - 1.02
     - 321
     - 26.7
     - 39.2
   * - tt_half_beta
     - 39.4
     - 5f0
     - -1.40
     - 0.92
     - 266
     - 5.4
     - 34.6

.. list-table:: The blocks in the macro's surroundings
   :header-rows: 1

   * - Crossing
     - A at D1, 0 dBm (V)
     - Fifth harmonic at D1 below A (dB)
     - Vos settling (ns)
     - Vos against the core's null (mV)
     - f0 floor at C3 (dB)
   * - fast_hot_low
     - 0.80
     - 53.8
     - 4.6
     - +2.6
     - 37.1
   * - slow_fast_passives
     - 0.79
     - 54.8
     - 2.5
     - -7.6
     - 35.8
   * - fast_slow_passives
     - 1.02
     - 52.0
     - 3.6
     - +24.9
     - 36.5

Every block works at every crossing, and every row that the configuration holds is met there: HRR
37.3 dB or more, P3f0 -3.1 dBm or more, the fifth harmonic at D1 52 dB or more below A and Vos
settled within 4.6 ns. The widest case is fast transistors with slow passives, where the drive is
largest and the detector sets Vos 25 mV above the core's own f0 null, because the detector's gain
follows the passives (wcs resistors, with a quarter of RE in rhigh) while the null follows the
drive. f0 then limits HRR, at 37.3 dB. Slow transistors with fast passives, which missed HRR and
P3f0 narrowly before the detector and output changes (29.9 dB and -6.06 dBm on commit 36b062b),
now read 37.5 dB and -3.12 dBm.

With half the forward gain at tt, P3f0 moves from -1.27 to -1.40 dBm (0.13 dB) against the tone
run at tt with the same record, because both tails are now compensated for their base currents
(Design review, case 23). HRR moves from 42.5 to 39.4 dB, limited by 5f0 in both runs.

The output block testbench, which still drives its block from stand-in current sources and its own
inductors, gives -1.7 to +1.9 dBm at 11.7 and 13.3 GHz at these crossings, with a quiet tail of
10.0 to 10.8 mA.
