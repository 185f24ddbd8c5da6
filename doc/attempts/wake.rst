Wake-up at the slow corner
==========================

The row wake holds the time from the 50% point of EN until the 3f0 line stays within 1 dB of its
settled value with HRR of 30 dB or more to 20 ns, at every corner. It was missed at slow and fast
by the first circuit and is met after the third attempt below. Each attempt names the runs that
measured it.

.. list-table::
   :header-rows: 1
   :widths: 6 44 14 36

   * - Attempt
     - Change
     - Slow
     - What held it back
   * - 1
     - A faster enable inverter, PMOS mirrors cut to 30 um per 100 uA, 100 uA in the follower bias
       and 200 uA in IBIN (first circuit).
     - 26.8 ns (``make check`` on commit 297394c; fast 27.9 ns)
     - VB1 and VB2 still drifted with the 3 ns tail of Vos, which R1 and R2 set with the core's
       base networks.
   * - 2
     - R1, R2 and RE halved at twice the current, which removed the tail of Vos in the tone bench.
     - 25.0 ns (a ``make check`` run on commit 357fd06; fast 12.9 ns, tt 17.1 ns)
     - At slow the replica pulls VB1 down to about 1.03 V while the hold capacitors charge, Vos
       swings to -285 mV, and then recovers with a time constant of about 4 ns. That recovery
       follows the follower base networks, 7 um of rhigh (about 24 kohm when cold) into about
       90 fF.
   * - 3
     - The follower base resistors cut from 7 to 1.8 um of rhigh, the length of the replica's, and
       R1 lengthened to re-centre Vos.
     - 14.1 ns (``make check`` on commit b91ab0f; tt 12.5 ns, fast 12.3 ns)
     - The row is met at every corner. Vos now recovers from the replica's pull within a few
       nanoseconds of the bias lines settling.
