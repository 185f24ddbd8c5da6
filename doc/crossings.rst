Crossings
=========

The specification's corners pair slow transistors with slow passives, cold and at low supply, and
fast with fast, hot and at high supply. The crossings that they leave out, and the supply and
temperature ends of the tt, slow and fast corners, were run once with ``make crossings`` on commit
194f6e0, from the configuration crossings/addit_crossings.toml, which CI does not run. Every block
is simulated from its extraction, with the lumped inductors, traps and wire loads between the
blocks from the schematic, and every run is at 0 dBm. The tone figures are read from settled
records (drift 0.25 dB or less on HRR and 0.04 dB or less on P3f0, and 0.007 dB on the fifth
harmonic at D1), which the configuration's settled rows hold to 0.3 dB.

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
   * - slow_hot_low
     - ss, HBT wcs
     - wcs
     - 1.425 V
     - 85 C
   * - slow_hot_high
     - ss, HBT wcs
     - wcs
     - 1.575 V
     - 85 C

Slow transistors hot
--------------------

Slow transistors hot are the weakest case of the output at 3f0. The quad's crossings near the
peaks of the drive soften with the thermal voltage and with the slow HBT's emitter resistance,
so the core converts less of the drive to 3f0 there, and the input pair is driven hard enough that
A at D1 stays near 1.14 V at 12.5 GHz. The row p3f0_band of the configuration holds the output to
the specification's -6 dBm at 11.7, 12.5 and 13.3 GHz.

.. list-table:: The macro with slow transistors hot (tone)
   :header-rows: 1

   * - Crossing
     - f0 (GHz)
     - P3f0 (dBm)
     - HRR (dB)
     - Worst spur
     - A at D1 (V)
     - Vos (mV)
     - Power (mW)
   * - slow_hot_low
     - 11.7
     - -5.08
     - 37.6
     - 5f0
     - 0.93
     - 271
     - 31.5
   * - slow_hot_low
     - 12.5
     - -4.04
     - 34.9
     - 5f0
     - 1.14
     - 326
     - 31.7
   * - slow_hot_low
     - 13.3
     - -5.35
     - 31.1
     - 5f0
     - 1.13
     - 326
     - 31.6
   * - slow_hot_high
     - 11.7
     - -4.33
     - 37.2
     - 5f0
     - 0.96
     - 277
     - 36.8
   * - slow_hot_high
     - 12.5
     - -3.33
     - 34.7
     - 5f0
     - 1.17
     - 334
     - 37.0
   * - slow_hot_high
     - 13.3
     - -4.64
     - 31.0
     - 5f0
     - 1.16
     - 335
     - 36.9

The other crossings
-------------------

.. list-table:: The macro at 12.5 GHz (tone)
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
     - 41.5
     - 5f0
     - -0.65
     - 1.00
     - 284
     - 5.1
     - 35.6
   * - slow_fast_passives
     - 38.1
     - 5f0
     - -2.40
     - 0.98
     - 263
     - 12.2
     - 31.9
   * - fast_slow_passives
     - 44.5
     - f0
     - 0.17
     - 1.25
     - 389
     - 22.2
     - 42.4
   * - tt_half_beta
     - 39.6
     - 5f0
     - -0.93
     - 1.14
     - 325
     - 8.5
     - 36.4

.. list-table:: The blocks in the macro's surroundings
   :header-rows: 1

   * - Crossing
     - A at D1, 0 dBm (V)
     - Fifth harmonic at D1 below A (dB)
     - Vos settling (ns)
     - Vos against the core's null (mV)
     - f0 floor at C3 (dB)
     - Output gain, C3 to the load (dB)
   * - fast_hot_low
     - 1.00
     - 48.4
     - 5.5
     - -4.6
     - 46.2
     - 3.0
   * - slow_fast_passives
     - 0.98
     - 49.4
     - 2.0
     - -12.5
     - 45.5
     - 2.2
   * - fast_slow_passives
     - 1.25
     - 42.4
     - 2.8
     - +21.6
     - 44.7
     - 2.0
   * - slow_hot_low
     - 1.14
     - 50.2
     - 2.6
     - -10.3
     - 46.6
     - 1.1
   * - slow_hot_high
     - 1.17
     - 50.3
     - 2.6
     - -10.7
     - 46.8
     - 1.5

Every block works at every crossing, and every row that the configuration holds is met there: HRR
31.0 dB or more, P3f0 -5.35 dBm or more, the fifth harmonic at D1 42.4 dB or more below A and Vos
settled within 5.5 ns. Fast transistors with slow passives give the largest drive, and the
detector sets Vos 22 mV above the core's own f0 null, because the detector's gain follows the
passives (wcs resistors, with a quarter of RE in rhigh) while the null follows the drive. f0 then
limits HRR, at 44.5 dB. The fifth harmonic at D1 is lowest there too, because the pair's tail and
drive are largest.

With half the forward gain at tt, P3f0 moves from -0.63 to -0.93 dBm against the tone run at tt,
because both tails are compensated for their base currents (Design review, case 23). HRR moves
from 42.4 to 39.6 dB, limited by 5f0 in both runs.

Supply and temperature ends
---------------------------

The tt, slow and fast corners were run with VDD at 1.425 and 1.575 V and the temperature at -20
and 85 C, at 11.7, 12.5 and 13.3 GHz. Slow at 85 C is the crossing above and reads the same.

.. list-table:: The macro at the ends of supply and temperature (tone)
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Temperature (C)
     - P3f0 at 11.7 GHz (dBm)
     - P3f0 at 12.5 GHz (dBm)
     - P3f0 at 13.3 GHz (dBm)
     - Worst HRR (dB)
     - Power at 12.5 GHz (mW)
   * - tt
     - 1.425
     - -20
     - -1.79
     - -0.47
     - -0.35
     - 38.1
     - 34.7
   * - tt
     - 1.575
     - -20
     - -1.00
     - 0.27
     - 0.34
     - 37.8
     - 40.6
   * - tt
     - 1.425
     - 85
     - -3.77
     - -1.93
     - -2.00
     - 33.7
     - 33.8
   * - tt
     - 1.575
     - 85
     - -3.07
     - -1.29
     - -1.38
     - 33.7
     - 39.2
   * - slow
     - 1.425
     - -20
     - -2.84
     - -2.12
     - -3.08
     - 35.5
     - 32.6
   * - slow
     - 1.575
     - -20
     - -1.99
     - -1.31
     - -2.27
     - 35.3
     - 38.4
   * - slow
     - 1.425
     - 85
     - -5.08
     - -4.04
     - -5.35
     - 31.1
     - 31.7
   * - slow
     - 1.575
     - 85
     - -4.33
     - -3.33
     - -4.64
     - 31.0
     - 37.0
   * - fast
     - 1.425
     - -20
     - -1.04
     - 0.70
     - 1.71
     - 40.4
     - 36.6
   * - fast
     - 1.575
     - -20
     - -0.31
     - 1.38
     - 2.35
     - 39.9
     - 42.7
   * - fast
     - 1.425
     - 85
     - -3.05
     - -0.65
     - 0.23
     - 36.3
     - 35.6
   * - fast
     - 1.575
     - 85
     - -2.38
     - -0.05
     - 0.80
     - 36.3
     - 41.2

The output at 3f0 holds -6 dBm and HRR holds 30 dB at every end. The power row holds at tt and
1.5 V alone, so the 40.6 mW at tt, 1.575 V and -20 C is printed but judged by no row.
