Output power at the upper band edge at slow
===========================================

The row p3f0_band holds the 3f0 output at 11.7 and 13.3 GHz to -6 dBm at every corner, on the
extracted core. It was missed at slow and 13.3 GHz through attempt 3 and is met after attempt 4,
which follows the ledger below, with -4.2 dBm or more at every corner and band edge. Attempt 5
re-centres the tanks for the fully drawn macro, and attempt 6 raises the drive for slow
transistors hot. Its tanks tune low there, because
the wcs capacitors and HBT junctions are larger while the lumped inductors do not move, and the
drive at D1 falls with the f0 tank. Attempts 2 and 3 were measured by ``signoff sim`` runs of the
tone bench at 0 dBm, read over the last 16 periods of a settled record, on working trees that
became commits 8e50d48 (attempt 2) and 357fd06 (attempt 3). The figure of the design as it stands
is that of the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - Attempt
     - Change
     - Slow, 13.3 GHz
     - Why it fell short
   * - 1
     - The f0 inductor was retuned from 0.58 to 0.52 nH in the first circuit, on the schematic.
     - -8.7 dBm (schematic, the ``make check`` run on commit 297394c)
     - A at D1 still fell by about 1.5 dB from 12.5 to 13.3 GHz, and the 3f0 tanks were centred
       for tt.
   * - 2
     - Twelve input sinks instead of eleven (A up by about 0.4 dB), an output tail of 26 rather
       than 29 ohm, the trimming capacitor across C3 cut from 2.6 to 1.6 um square, with the
       tapped f0 inductor. Schematic first, then the extracted core.
     - -5.2 dBm on the schematic, -10.2 dBm with the drawn core and detector extracted
     - The extraction adds about 16 fF to each C3 net and loads D1 and the detector's bases, so
       every tank moved down by several percent and A at 13.3 GHz fell to 0.57 V.
   * - 3
     - Every tank retuned for the extracted core and set about 3% above 37.5 GHz at tt (f0
       inductor halves 0.262 nH, LMID 0.215 nH, LOUT 0.105 nH) and the output tail raised to
       about 12 mA.
     - -7.3 dBm without the 5f0 trap, -8.2 dBm with it
     - A at D1 is 0.65 V at 13.3 GHz against 0.71 V at 12.5 GHz, and the output pair is close to
       its voltage limit, so more tail current added only 0.2 to 0.4 dB. Tuning further up takes
       the fast corner at 11.7 GHz below -6 dBm (-4.9 dBm now). The 5f0 trap at the output costs
       0.9 dB here and was kept because it gives HRR 4 to 6 dB of margin at every corner.
   * - 4
     - From the ledger: the input tail raised to six nx = 10 sinks (about 5.5 mA at tt) with the
       pair's bases on a divider at 0.9 of VDD, the output coupling raised to 123 fF, the output
       tail replaced by 11 mA of HBT sinks with beta compensation, LIN 0.254 nH and LMID 0.201 nH.
       With it came the detector and core changes of the same commit and a 2f0 trap across the
       output pair's bases (doc/attempts/hrr_mismatch.rst). Power at tt rose from 29.4 to 35.0 mW.
     - -3.22 dBm (``signoff sim`` of the tone testbench on commit 19c3461, 20 ns record)
     - Met. The weakest band point is now fast at 11.7 GHz, -4.17 dBm, and every corner and band
       edge reads -4.2 dBm or more.
   * - 5
     - The input and output blocks drawn, so that every block is simulated from its extraction,
       with the output block's resistor tail and the core's Nx=3 neutralizers. The drawn output
       block adds about 19 fF to each output (6.8 fF across) and 5.4 fF to each C3 net. LOUT was
       then cut from 0.105 to 0.100 nH, as the ledger's LOUT step predicts, to balance the two
       weak band points.
     - -4.45 dBm with the tanks of attempt 4 (fast at 11.7 GHz -4.30 dBm), -4.32 dBm with LOUT
       0.100 nH (fast at 11.7 GHz -4.38 dBm); ``signoff sim`` of the tone testbench at every corner
       and band point on the working tree of commit 8c26def and on a copy of it with the new LOUT,
       which became commit daae4c5
     - Met. The drawing moved every 3f0 tank down by 3 to 6%, which cost the upper band edge at
       slow and helped the lower one at fast, so the two weak points came within 0.15 dB of each
       other before the retune.
   * - 6
     - The row missed with slow transistors hot (crossings slow_hot_low and slow_hot_high,
       -7.73 dBm at 13.3 GHz and 1.425 V on commit 11d263a). The input termination taps 0.75 of
       the leg rather than 0.55, IBIN is 233 rather than 200 uA and LMID is 0.195 nH, which gives
       the core a steeper drive (Design failures, output at 3f0 low with slow transistors hot).
     - -5.35 dBm at slow_hot_low and 13.3 GHz, -3.08 dBm at slow and 13.3 GHz (``signoff sim`` of
       the tone testbench on the working tree of commit a57471a)
     - Met at every corner, crossing and supply and temperature end (Crossings).

Ledger of dB per mW
-------------------

Each lever was moved alone, in one small step, from the design of commit 393d761 (the design of
attempt 3), and the tone testbench was run at 0 dBm at the two weak cases, slow at 13.3 GHz and
fast at 11.7 GHz (``signoff sim`` runs in a working copy of that commit). The core tail was moved
in a copy of the run folder's extracted netlist, because the core is drawn. A lever that spends no
power is given in dB, with its cost at the other weak case.

.. list-table::
   :header-rows: 1

   * - Lever (step)
     - Slow, 13.3 GHz (dB)
     - Fast, 11.7 GHz (dB)
     - Power (mW)
     - dB per mW
   * - Output tail, 6% more
     - +0.16
     - +0.28
     - +0.68 to +0.98
     - 0.23 to 0.28
   * - Input tail, 14 sinks for 12
     - +1.40
     - +1.69
     - +0.81 to +1.21
     - 1.40 to 1.73
   * - Core tail, 10 sinks for 9
     - +0.08
     - +0.07
     - +0.82 to +1.07
     - 0.07 to 0.10
   * - 2 kohm across D1
     - -1.55
     - -1.07
     - 0
     -
   * - LIN 3% smaller
     - +0.34
     - -1.08
     - 0
     -
   * - LMID 3% smaller
     - +0.26
     - -0.09
     - 0
     -
   * - LOUT 5% smaller
     - +0.07
     - -0.14
     - 0
     -
   * - Output coupling 77 to 123 fF, LMID 3.7% smaller
     - +0.60
     - +0.69
     - 0
     -
   * - LOUT 105 to 140 pH with 46 fF to VSS
     - +0.49
     - +0.58
     - 0
     - costs 1.6 dB of HRR (f0) at fast

The input pair limits, so A at D1 follows its tail current, and the core's 3f0 follows A. That
lever pays five to twenty times what the output and core tails pay. The output pair was not
current-limited at the weak cases but short of drive, because its 75 fF coupling passed only 65% of
C3 to the bases. Tuning trades the two weak cases against each other, because they sit at opposite
ends of the band and of the tanks' process spread, and loading D1 only costs.
