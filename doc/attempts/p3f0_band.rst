Output power at the upper band edge at slow
===========================================

The row p3f0_band holds the 3f0 output at 11.7 and 13.3 GHz to -6 dBm at every corner, on the
extracted core. The slow corner at 13.3 GHz is the case that fails. Its tanks tune low there, because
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
