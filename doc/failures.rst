Design failures
===============

Each entry names a failure met while the circuit was designed, its cause and its fix. The
figures come from the block and macro benches run with ``signoff sim`` while designing, on the
schematic or, once the core and detector were drawn, on their extraction, at tt unless a corner is
named, and describe the circuit as it was then. Where an entry says so, a figure comes from the
``make check`` run that an earlier README named (commit 297394c). The current figures are those
of the README's results table.

Core
----

Weak third harmonic from single-emitter devices
   With two Nx=1 units per core device, the 3f0 current was only 0.21 of the tail current. Each
   unit reaches its high-injection knee (ikf of 2.25 mA) at the peak of the swing, and its emitter
   and base resistances degenerate the steering. Two Nx=2 units per device raised the 3f0 current
   by 60% at the same tail.

An f0 residue that no Vos could null
   Sweeping Vos left 0.24 mA of f0 in quadrature with the drive at every setting, so f0 stayed
   only 15 dB under 3f0. The base-collector capacitance of the quad feeds (1 - 0.2) of the drive
   to the outputs. A 6 fF capacitor from each full-drive base to the opposite output cancels it,
   and the null deepened to 34 dB in the core block bench.

Divider ratio high
   The first divider (70 fF over 220 fF) gave 0.235, because the base of Q3 adds its own
   capacitance to the lower leg. It was resized to 60 fF over 240 fF, which measures 0.195.

Common mode at D1 moved Vos at 2f0
   The input pair puts 20 to 40 mV of 2f0 common mode on D1. With the lower divider legs to VSS,
   Q1 and Q2 saw the full common mode and Q3 and Q4 a fifth of it, so Vos swung by almost 20 mV
   at 2f0. The lower leg now spans b3 to b4, so common mode reaches all four bases alike.

Core bias resistors loaded the f0 tank
   The 1 kohm bias resistors of Q1 and Q2 sit across D1 at f0 through the 400 fF coupling
   capacitors. With the detector they held A at 0.36 V at 0 dBm. They were raised to 2.5 kohm.

2f0 from the area draw of the quad
   In the mismatch run on commit a44fafe, seed 11 put 23.1 mV of differential 2f0 on C3 against
   1.4 mV nominal, and HRR fell to 26.7 dB. The kit's draw scales each instance's area, and with it
   the emitter resistance (7.1 ohm at nx = 4). Near the current peaks of the quad, about 1.5 mA per
   emitter, a 10% larger area moves VBE by 7.3 mV rather than the 2.5 mV it moves at low current, so
   an area draw makes about twice the 2f0 of a plain offset of the same draw: 3.8 and 5.7 mV at C3
   per 10% on the Q1 and Q2 pair and on the Q3 and Q4 pair. In seed 11 both pairs are drawn the same
   way and their 2f0 adds. Changing one device at a time and fitting the 16 samples showed that the
   neutralizers, the input pair, the output pair and the detector followers add less than 1 mV
   each. The table gives the single changes, run by hand on copies of the nominal tt run of that
   commit at 0 dBm, and the fit. Single changes were run on Q1 and Q3 only; the other devices'
   shares come from the fit of the 2f0 phasor at C3 against each instance's drawn area over the 16
   samples, which leaves 0.81 mV rms of 10.25 mV unexplained.

   .. list-table::
      :header-rows: 1

      * - Change
        - 2f0 at C3 (mV)
        - 2f0 at the load (mV)
        - HRR (dB)
      * - none (nominal)
        - 1.41
        - 0.90
        - 37.31
      * - Q1, 2.5 mV in series with its base
        - 3.31
        - 2.04
        - 37.01
      * - Q1, area 1.1 times
        - 5.04
        - 3.00
        - 36.84
      * - Q3, 2.5 mV in series with its base
        - 3.56
        - 2.15
        - 37.61
      * - Q3, area 1.1 times
        - 6.95
        - 4.23
        - 37.35
      * - sample 11's quad draws alone
        - 24.96
        - 14.77
        - 26.41
      * - fit over 16 samples, per 10% of area: Q1, Q2, Q3, Q4
        - 4.1, 3.5, 5.8, 5.5
        -
        -
      * - fit over 16 samples, per 10% of area: neutralizers, input pair, output pair, followers
        - 0.38, 0.42, 0.82, 0.02
        -
        -

   A series trap at 2f0 (2 nH and 20 fF) across the output pair's bases now rejects it, and
   the worst of 48 samples reads 34.2 dB (doc/attempts/hrr_mismatch.rst). The units of each quad
   device were not made separate instances, because nothing in the design wants that for its own
   sake.

Deeper f0 floor traded for a faster Vos
   Cutting the coupling to Q1 and Q2 from 400 to 300 fF (Detector and bias, settling) and the
   larger drive of the new input stage left more f0 in quadrature, which no Vos removes: the core's
   f0 floor at 0 dBm fell from 41.1 to 35.7 dB at tt and from 41.2 to 36.1 dB at slow
   (``signoff sim`` of the core testbench on the working tree of commit ffb18e4). The row
   core_f0_floor of the drawn core still holds its 35 dB.

Neutralizers sized for an old operating point
   The Nx=4 neutralizers were sized with 400 fF of coupling and 0.75 V of drive at D1. With 300 fF
   and 0.93 V they over-neutralized by about 3.4 fF at tt, and the f0 left at the core's null was
   4.8 mV in quadrature with the line that Vos moves, so the floor was 35.7 dB. The neutralizer's
   junction is 1.76 fF per emitter at tt and scales with Nx, and Nx=3 takes the floor to 42.8,
   45.5 and 46.0 dB (tt, slow, fast; ``signoff run`` of the core's configuration on commit
   1858bd9). The size depends on how much of the drive reaches the full-drive bases, so it must be
   checked again whenever the coupling capacitors change.

The deepest f0 null is not the best HRR
   Nx=2 would take the floor to 54 dB at tt, but the junction beyond what cancels the quad's
   feedthrough also took part of the quad's 5f0 off C3 (11.8 mV of 5f0 at C3 with Nx=4 against
   14.9 mV with Nx=2), and 5f0 limits HRR. Nx=2 cost 3.1 dB of HRR at tt and Nx=3 costs 1.6 dB
   (tone runs at tt on the core's branch before commit 1858bd9), so Nx=3 was taken. A series MIM
   to scale the junction was not tried, because the node between them has no DC path and its
   junction would no longer track the quad's.


Output at 3f0 low with slow transistors hot
   The specification's corners pair slow with cold, so no corner ran slow HBTs at 85 C. Run there
   (the crossings slow_hot_low and slow_hot_high, ``signoff sim`` of the tone testbench on commit
   11d263a), the output read -7.48, -6.05 and -7.73 dBm at 11.7, 12.5 and 13.3 GHz and 1.425 V, and
   -6.74, -5.34 and -7.03 dBm at 1.575 V, against -6 dBm. Against the same transistors cold, A at D1
   fell by 0.4 to 0.6 dB but the 3f0 at C3 by 3.2 to 3.5 dB, with the same share of the drive at the
   bases. In hand runs of ngspice on copies of those runs' extracted netlists, cooling the quad
   alone gave back 1.8 dB and setting the slow HBT's emitter resistance or junction capacitances to
   typical 1.1 dB each, so the quad's crossings near the peaks of the drive soften with the thermal
   voltage and the emitter resistance. A steeper drive sharpens them, and drive was the cheapest
   lever (0.5 to 0.6 dB per mW at that crossing, against 0.2 for the core tail, in the same hand
   runs). The input termination now taps 0.75 of the leg rather than 0.55, IBIN is 233 uA rather
   than 200 uA and LMID is 3% smaller, and the crossing reads -5.35 dBm or more (Crossings). In the
   same hand runs larger quad devices loaded D1 and gave nothing, and a Vos 3% higher gave 1.5 dB
   more HRR hot but 0.45 dB of HRR drift at slow and -5 dBm, so it was left out. An input tail that
   rises with temperature would spend no power at tt, but hot at 13.3 GHz the tail alone needed
   about 30% more current to reach -6 dBm and 40% for 0.5 dB of margin (hand runs of the same kind
   with the PMOS that feeds IBIN widened), against the 19% that a current proportional to absolute
   temperature gains from 27 to 85 C. Such a current also needs a self-biased cell with its own
   start-up, which the bias, mirrored from IREF, does not have.

Input block
-----------

Common-mode resonance at D1 near 2f0
   With two separate f0 inductors, the common mode at D1 saw each inductor with about 85 fF and
   resonated near 24 GHz. The input pair's tail ripple drove it, so D1 carried 143 mV of 2f0
   common mode at tt and 320 mV at fast and +5 dBm, Vos swung by 26 to 51 mV at 2f0, and 5f0
   limited HRR to 19.1 dB at fast and +5 dBm. One coupled, centre-tapped inductor with a coupling
   of 0.8 keeps the differential inductance and leaves each side only 58 pH in common mode, and a
   4 ohm resistor at the tap damps what is left. The 2f0 common mode fell to 8 to 19 mV and HRR at
   fast and +5 dBm rose to 37.8 dB on the schematic.

Input sinks quasi-saturated
   The input tail sinks sat at 0.15 V of VCE with their base 0.63 V above their collector, so each
   sink's current swung with the tail node at 2f0. The level-shift resistor was lengthened by half,
   which lifts the pair's bases and the tail by about 0.1 V.

Minimum of two values in ngspice
   ``vecmin(a, b)`` in a control section builds a complex number from its two arguments and does
   not return the smaller value, so the first headroom figures were wrong. The bench writes the
   minimum and maximum as (a + b -/+ abs(a - b)) / 2.

``pi`` in netlist expressions
   ``pi`` is not defined in ``.param`` or brace expressions without a compatibility mode, and the
   deck failed to start. Netlist expressions use the numeric value.

Tail current drifted with temperature
   Two Nx=4 sinks ran at 2.5 times the reference's current per emitter, and the resulting VBE
   difference moved the ratio by 5% over temperature. Sinks at the reference's own density fixed
   it (1.94 to 1.97 mA over the corners with five sinks).

Common mode passed by a floating termination
   A 25/50/25 ohm string between INP and INN passed the full input common mode to the tap.
   Splitting each 50 ohm leg to VSS divides common mode by the tap ratio, 6 dB better.

Drive too small in the macro
   The block met A = 0.53 V into its 80 fF stand-in load, but in the macro the core and detector
   load D1 to about 180 ohm differential and A fell to 0.36 V, and at slow the output stayed at
   -12 dBm. The tail was raised from five to eleven sinks (4.4 mA) and LIN retuned to 0.52 nH,
   which gives A of 0.72 V at slow and 0.77 V at tt (tone bench copies with internal probes).

Input pair VCE at fast
   With A near 0.75 V the D1 collectors swing up to 1.96 V at fast while the tail sits near
   0.2 V, so the tone bench of the ``make check`` run on commit 297394c printed 1.76 V of VCE on
   the input pair, above the 1.6 V the plan allows. The longer shift resistor now lifts the tail by
   about 0.1 V, and the pair's bases are fed through about 1 kohm. The peak is 1.59 V at fast and
   +5 dBm and 1.66 V at fast and 13.3 GHz, where A is largest (Design review, case 16).

A too large at +5 dBm
   With twelve sinks A reached 0.83 V at tt and 0.94 V at +5 dBm, where the core's fifth harmonic
   rose to 22 dB below the third at the output whatever Vos was. Eleven sinks were kept. The input
   pair still does not limit hard enough, so A spans about 1.6 dB from 0 to +5 dBm and HRR at
   +5 dBm stays near 24 dB.

Input tail bias through the detector's mirror
   The input pair's bases took their DC from IBIN through 1 kohm and the shift resistor, and the
   pair's rectified base current moved IBIN, so the tail settled with a 3 ns time constant after a
   step of the drive and IBIN left the detector's PMOS about 0.15 V at slow. The bases now sit on a
   divider at 0.9 of VDD, switched off in sleep by an NMOS in its lower leg. A PMOS switch at the top
   was tried first, and its 0.4 kohm at slow moved the divider from 0.89 to 0.835.

Input pair VBC at slow
   With the larger drive of the new tail, the input pair's VBC peaks at 0.48 V at slow and 0 dBm and
   0.64 V at +5 dBm, above the plan's 0.3 V. The divider was not lowered, because each 0.07 V off
   VBC takes the same from the sinks' headroom, which is 0.36 V at slow. The case is argued in the
   design review.

Termination resistors off the grid
   The first drawing failed the kit's 5 nm grid check on every layer of the four termination
   resistors, because lengths of 0.596 and 0.788 um put the PCell's edges off the grid. Both were
   rounded onto it in the schematic and the layout (0.595 and 0.79 um, about 0.1% of resistance).


Detector and bias
-----------------

Slow tail of Vos
   In a 24 ns tone record at tt and 0 dBm, Vos crept from 245.0 mV at 8 ns to 249.3 mV at 24 ns
   with a time constant of about 3 ns, and HRR fell from 36.6 to 35.2 dB, so every tone run needed
   20 ns or more to settle. The same record with self-heating switched off in every HBT (selft = 0)
   showed the same tail, 249.8 to 253.8 mV, so heating was not its cause. The VB1 and VB2 lines
   are loaded by the core's base networks, 2.5 kohm into 400 fF coupling capacitors, and they were
   driven from R1 or R2 plus the output filter, about 2.3 kohm. That pole set the tail. R1, R2 and
   RE were halved and the follower and replica currents doubled, which keeps the gain of Vos
   against A. Vos then settled within 0.3 mV by 10 ns and HRR within 0.05 dB from 12 to 24 ns.

Detector gain lost to wiring
   With the drawn detector extracted, Vos at tt and 0 dBm fell from 245 to 214 mV and HRR to
   28.8 dB, with f0 the worst spur. The wiring on the follower bases adds about 18 fF to each base
   node, beside the 40 fF capacitors that divide the drive, so the followers saw 0.41 of D1 instead
   of 0.5. The lower divider capacitors were reduced from 5.2 to 4.3 um square and R1 raised to
   restore the gain and the offset.

Slow wake-up of the bias distribution
   The first wake bench settled at 28 ns at tt. The internal enable inverter (2 um PMOS) needed
   5 ns to open about 100 um of switch gates, 100 uA needed 8 ns to pull down 630 um of PMOS
   mirror gates, and 25 uA charged the follower base bias for 20 ns. The inverter was made as
   strong as the first, the PMOS mirrors were cut to 30 um per 100 uA, the follower bias runs at
   100 uA, and IBIN was doubled to 200 uA with an Nx=2 reference in the input block. Wake-up fell to
   18 to 20 ns at tt. VB1 and VB2 still drift by more than 2% of their step at 30 ns at every
   corner, and slow and fast settle at 27 to 28 ns, so the wake row is still missed there.

Detector settling at slow
   The drawn detector's own row missed at slow in the ``make check`` run on commit 20fa174, where Vos
   took 6.08 ns to come within 1 mV of its final value after the drive stepped from -5 to +5 dBm.
   The output filters of VB1 and VB2 (1.9 um of rppd into 9.5 um square MIMs) are the last pole on
   that path. Both filter resistors were cut to 1.0 um, and a ``signoff sim`` run at slow on commit
   c0aecf8 read 5.84 ns. That figure was read against a final value that had not settled (see
   Benches).

Reference current lost in the master line
   An hv NMOS of 4/2 um per 25 uA needed a gate voltage of 1.1 V, so the reference's own 100 kohm
   took 11 uA. At 20/1 um per 25 uA the line sits at 0.76 V.

Tap ratio lower than drawn
   The follower base sees its hold capacitor through the follower's small current gain at
   12.5 GHz, so the base swing was 0.41 of D1 instead of 0.5. RE was lowered to restore the slope.

Stale cell copy
   A fitting deck included an old copy of the cell beside the edited file, and ngspice simulated
   the old one, so the fit was off by 90 mV. Decks now include each cell once.

Ripple read with settling
   Peak-to-peak over a 1 ns window still held settling drift and read 2.6 mV. Ripple is taken over
   the last period of a 6 ns run, 0.16 mV.

Vos offset that moved with the sheet resistance
   The detector's line Vos(A) crossed zero at -38, -55 and -22 mV (tt, slow, fast) instead of at
   the core's null, so Vos sat 8 to 25 mV under the null and f0 at C3 reached 33 mV at fast and
   -5 dBm. The replica's 400 uA flowed through R1 and the followers' 200 uA through R2 of nearly the
   same value, which left a term of about -190 mV in Vos that scales with the rppd sheet
   resistance, and the replica's higher current density put back a term of about +150 mV that
   scales with temperature. The two cancel at one corner only. The followers now run at 200 uA
   each from a master line of half the width, the replica at 800 uA, and R1 and RE are fitted to
   the core's own null line at the three corners.

Detector gain fell with temperature
   The slope of Vos against A was 372, 338 and 304 mV/V at slow, tt and fast, while the core's null
   needs about 270 mV/V at every corner. The followers' peak shortfall and the emitter resistances
   of the followers and replica (VT/I, about 40% of RE) grow with VT. A larger tap or a smaller hold
   capacitor did not change the ratio between corners. A quarter of RE is now rhigh, whose negative
   temperature coefficient raises the gain when hot, and the replica's higher current keeps its
   emitter resistance small. Over -5 to +5 dBm Vos now stays within -1.8 to +6.0 mV of the
   core's null at every corner, against -8 to -25 mV before (``signoff sim`` of the core testbench
   at -5, 0 and +5 dBm on the working tree of commit ffb18e4). The 3 mV aim is missed at 0 dBm at tt
   and slow, where the null bends away from a straight line.

Detector settling held by the core's base networks
   With R2 at 0.96 kohm, VB2 charged the core's b1 and b2 networks (2.5 kohm into 400 fF) from
   about 1.3 kohm, and Vos kept a tail of 2 to 3 ns, so it settled within 1 mV in 8.56 ns at slow
   and 6.72 ns at tt. R2 was halved at twice the follower current, which keeps the DC level of
   VB2, and the coupling capacitors of Q1 and Q2 were cut to 300 fF. Halving the base resistors
   instead cost 0.35 dB of drive at slow. The detector testbench now settles in 5.0 ns at slow,
   2.9 ns at tt and 2.1 ns at fast (``signoff sim`` on commit 19c3461).


Output block
------------

Interstage tank detuned by the drawn core
   The extracted core adds about 16 fF to each of C3P and C3N, against the 8 fF wire load that the
   schematic had assumed, so the interstage tank tuned low. P3f0 fell by 2.3 dB at tt and 4.6 dB
   at slow against the schematic. The trimming capacitor across C3 was cut from 2.6 to 1.6 um
   square.

Common-mode tank near 6f0
   With the tuning capacitor across OUTP and OUTN, LOUT and about 40 fF to ground formed a
   high-Q common-mode tank near 6f0, driven by the tail's ripple, and VCE reached 1.70 V at fast.
   The tuning capacitors now go from each output to VSS, and VCE peaks at 1.31 V there.

Tanks tuned high
   Both 3f0 tanks were first tuned from small-signal AC at the quiet operating point, where the
   pair's input and Miller capacitance is far larger than under drive, and came out about 7% high.
   They were retuned from band sweeps under drive at slow and fast.

Mirror headroom at slow
   IBO sat at 1.29 V at slow, leaving the PMOS mirror 0.135 V. The tail voltage was lowered from
   0.32 to 0.25 V, which puts IBO at 1.22 V.

Resistor tail short under drive
   The drive adds about 15% to a resistor tail's quiet current, so the first tail gave 7.9 mA
   driven. It is sized for 8.4 mA quiet, about 10 mA driven.

Output pair starved of drive in the macro
   The block was designed for 1.4 mA of 3f0 current a side from the core, but the core delivers
   about a quarter of that at A = 0.36 V, and the output fell to -20 dBm. The core tail was raised
   to 6.3 mA and A to about 0.75 V (see the input block), which gives -3.1 dBm at tt and -5.5 dBm
   at slow in the ``make check`` run of the results table.

Output stage short of current and sensitive to beta
   The 23 ohm tail resistor carried 7.7, 8.5 and 9.4 mA (slow, tt, fast) rather than 12 mA, and
   the pair's bases hung on 2.2 kohm from IBO, so half beta took P3f0 at tt down by 1.5 dB. The 75 fF
   coupling capacitors passed only 65% of C3 to the bases. The tail became four nx = 10 sinks at
   11 mA, mirrored 1:20 from a compensated reference, with the bases on a divider of about
   1.15 kohm and 123 fF of coupling. The beta sensitivity had come from the 2.2 kohm, not from
   the resistor, and the tail is a resistor again (Design review, case 41).

Tail drift of a resistor under a fixed divider
   A plain resistor tail under bases held by a divider from VDD carries the divider's voltage less
   one VBE, which was about 0.30 V at slow and 0.58 V at fast, so the tail current moved by almost
   a factor of two over the corners. The tail is now a 32 ohm rppd whose base bias is a diode
   connected nx=4 replica with its own emitter resistor, fed 0.5 mA from the block's PMOS mirror of
   IBO. The tail voltage follows the replica's emitter (0.31, 0.30 and 0.30 V at tt, slow and fast)
   and the driven pair carries 9.5, 8.5 and 10.1 mA (output testbench in ``make check`` on commit
   4ebcd0f).

Base current on a plain diode replica
   With the replica diode connected directly, the pair's base current through the two base
   resistors took 4.2% of the tail when beta halved. A 21 kohm rhigh between the replica's
   collector and its base lifts the bias line by about half of that drop, and half beta now takes
   1.6% of the tail and 0.29 dB of P3f0 at tt, of which the output block's gain accounts for
   0.06 dB (tone runs at tt with the kit's vbic_ibei doubled, on the schematic output block of
   commit bf08c67).

PMOS mirror starved at slow
   The replica's base line sits one VBE and 0.4 V above VSS, which leaves the 1:5.5 PMOS mirror
   only 0.19 V at slow, so it gives 0.445 mA rather than 0.5 mA and the slow tail is 11% under tt.
   A PMOS twice as wide gained only 2.5%. The nx=4 replica runs at a quarter of the pair's current
   density and lowers the line by about 35 mV. P3f0 at slow stays within 0.1 dB of the sink tail
   (tone runs at slow on the output block's working tree before commit d2b5a4a).

Output tank detuned by the drawing
   The first output tracks, 5 um wide with a 1 um gap, coupled OUTP to OUTN by 10.5 fF, and a
   Metal4 tail strap over the crossover gave OUTP 7.2 fF to the tail against 2.6 fF for OUTN.
   Tracks of 3.5 um doubled in Metal3 with a 2 um gap and a Metal5 tail strap cut both, but the
   drawn block still adds about 19 fF to each output against the 5 fF wire load of the schematic,
   and P3f0 fell by 0.55 dB at tt and 0.84 dB at slow with the extracted block alone (tone runs on
   commit bf08c67 with the output block's layout key added). The macro was
   re-centred with all four blocks drawn (doc/attempts/p3f0_band.rst).

A pmos mirror in triode at slow
   The first 0.55 mA reference of the output block used a 10/1 um hv PMOS, whose threshold near
   0.9 V at ss and -20 C left its gate at 0.08 V, and the tail fell to 6.4 mA. A 24/0.5 um diode
   fixed it.


Benches
-------

Gear integration damped the fifth harmonic
   With gear integration and a 0.5 ps maximum step, tone read HRR 0.3 dB low at tt, 0.2 dB at
   fast and 0.6 dB at slow against a 0.25 ps step, and 0.35 ps still read 0.29 dB low at slow.
   HRR is limited by a 5f0 line about 35 dB below 3f0, and gear's numerical damping at 62.5 GHz
   takes several tenths of a dB off it and off 3f0 at that step. Halving the step doubled the CPU
   time of the 37 tone runs. The tone bench, where EN does not switch, integrates with the
   trapezoidal rule at 0.5 ps instead, which reads within 0.1 dB of gear at 0.25 ps at every corner
   (``signoff sim`` runs of the tone bench at 0 dBm with 20 ns records on the design of commit 6b77c33,
   at 0.5 ps with the trapezoidal rule and at 0.25 ps with gear).

Block testbenches integrated with gear after reset
   The input and core testbenches set the trapezoidal rule once and then ran each drive or offset
   after ``alterparam`` and ``reset``. ``reset`` restores the netlist's options, so every one of
   their runs used the gear integration of the sign-off options, which damps the 5f0 line, and took
   about half again the CPU time of the tone testbench. Both set the method again after each
   ``reset``. The core's f0 floor at tt moved from 40.71 dB (gear) to 41.13 dB, and the input
   block's fifth harmonic at slow and 0 dBm from 47.91 to 48.28 dB, both at a 0.75 ps step
   (``signoff sim`` runs while the model was built on commit d1b8674 and later).

A 0.75 ps step in the tone testbenches
   The model testbench adds three runs of the core testbench and of the detector testbench, so
   ``make check`` would have passed the 170 CPU-minutes that a 2-core machine can run in CI.
   The tone, core and input testbenches now take a 0.75 ps maximum step. Against 0.5 ps the tone
   testbench read HRR 0.05 dB lower at tt, 0.17 dB at slow, 0.07 dB at fast and 0.06 dB at fast
   and -5 dBm, and P3f0 0.03 to 0.05 dB lower, for 22 to 30% less CPU time (hand runs of the tt,
   slow, fast and -5 dBm run folders of the ``make check`` run on commit d1b8674).

Detector settling read against a moving final value
   The detector bench stepped the drive at 6 ns and ended at 14 ns, and its settling time was
   counted against the mean of the last 16 periods. At tt that mean still moved by 0.47 mV against
   the 16 periods before it, so the bench read 5.2 ns at tt and 5.84 ns at slow. The record now
   runs 24 ns, the bench prints that change as vos_high_drift_mv (0.03 to 0.04 mV), and the row
   detector_final_settled holds it. Against the settled value the detector takes 6.72 ns at tt and
   8.56 ns at slow, so its row is missed and stands in the pending list. VB1 settles by about 4 ns
   after the step, while VB2 keeps a tail of about 2.8 ns at slow. Halving the base resistors of
   b1 and b2 in a copy of the tt run gave 5.52 ns, so the pole of the core's base networks fed
   from VB2 (2.4 kohm into 400 fF) sets the tail (``signoff sim`` runs on the working tree after
   commit b218a53).

Post script could not take f0 from the deck
   A vector named like a scalar defined before the transient kept the scalar's length, and
   ``wrdata`` refused to write columns of unequal length. The scalar was renamed.

Expressions in ``.meas``
   ngspice's ``meas ... avg`` takes a vector, not a sum of vectors, so the per-branch currents of
   pd were first unmeasured. They are formed with ``let`` before the measure.

Input testbench record too short for the larger drive
   With the new input tail the fifth harmonic at D1 still moved by 0.41 dB between the windows
   ending at 6 and 10 ns at slow, above the row's 0.3 dB. The record now ends at 16 ns, where the
   change is 0.04 dB.


Circuit faults on the schematics of drawn blocks
   The planted faults of the input and output blocks patched their schematics alone. Once the two
   blocks were drawn, every bench of the macro simulates their extraction, so a patched schematic
   would change nothing that runs, and the fault could not be caught. Each circuit fault now patches
   the schematic and the layout script alike and is rebuilt with ``make layout``, so that LVS still
   matches and the extraction carries the slip. The input fault became a series termination leg
   drawn ten times too long, caught by p3f0, because a leg returned to VDD, as before, would need
   new wiring in the drawing.


Layout
------

A capacitor size moved the detector's wiring
   The detector's layout script places its devices at fixed coordinates and runs each pin straight
   to a trunk, so cutting the follower base capacitors from 5.2 to 4.3 um moved one pin next to
   another net's riser, and the top-plate strap became narrower than TopMetal1 allows. The
   capacitor was moved so that its strap and pin land where they did before, and the script's own
   spacing check and the kit's DRC were clean again.

Shorts that the script's spacing check could not see
   The output block's first drawing shorted TAIL to VSS through a capacitor's via riser and the
   replica's bias line to VSS through a capacitor via stack under a trunk. The script's own spacing
   check reads only the wires it draws, not the kit cells' via stacks, and LVS found both.

Straps of a narrow hv NMOS overlapped
   The output block's inverter NMOS was 0.5 um wide, and at that width the source and drain straps
   that the drawing lays over the fingers overlap. It is now 1 um wide, like the PMOS beside it.

Detector sinks beyond the reach of their only substrate tie
   The detector had one substrate tie, beside the switches, so the far ends of the sink rows and
   the mirror row lay up to 44.4 um from it, where LU.b allows 20 um (scripts/latchup.py on the
   detector drawn from commit 8370636). The kit's deck passed them, because it flags an N+ Activ
   shape only when no part of it is within reach. A tie strip now runs between the sink rows and
   the mirror row, and ``make latchup`` judges every part of every cell's N+ Activ. The strip
   stays inside the nmos thick oxide, because a first strip that crossed its edge failed TGO.a in
   the kit's DRC.

Extraction merges matched units
   The quad's devices are drawn as two units each, in common centroid, but the extraction merges
   parallel units into one device. The kit's statistical model draws its 10% area error once per
   instance whatever the size, so the extracted quad sees about 1.4 times the offset that the drawn
   units would. The mismatch row is judged on that extraction (doc/attempts/hrr_mismatch.rst).


Model
-----

Tank phases fitted into the wrong element
   The first fit turned the capacitances at C3 and at the output until the model's 3f0 phases
   matched the transistors'. The transistors' 3f0 at C3 leads the model's by about 70 degrees,
   which no positive capacitance gives, because the core's emitter network and device delays, not
   the tank, set that phase. The fit left C3 at its bound and the other figures swung with the
   detuned tank. Both capacitances are now fixed to put the model's tanks where the network tunes
   the drawn ones, and the 3f0 phases are not held (model testbench runs by hand at tt on the
   working tree after commit d1b8674, as for the next two entries).

Output feedthrough retuned the interstage tank
   To carry the f0 that reaches the output, a base-collector capacitance was fitted across the
   output pair. The fit needed up to 100 fF, which retuned the C3 tank, and the 3f0 at C3 swung by
   a factor of three between runs. The output pair's gain at f0 over its gain at 3f0 (-11 dB at tt)
   turned out to be that of a nearly linear stage, so the pair is now a transconductance that
   compresses at a fitted current, with its DC current kept apart.

Rail current overshoots after EN
   With no drive, the rail current rises to 22 mA about 9 ns after EN at tt and then falls to
   19.3 mA over the next 10 ns, so a fit to a settled value never settled within the record. The
   bias start-up is fitted to the rise to the first peak, and its shape (a delay of about 4 ns and
   a rise of about 3 ns) is that of a bias that feeds itself, which two plain poles did not give.

3f0 of the model rose as the drive fell
   Eq. 7 with a tuned amplitude gives the same 3f0 current at every drive, and the detector's Vos
   falls a little faster than the core's null, so the first model's P3f0 rose from -2.9 dBm at
   0 dBm to +2.2 dBm at -5 dBm at tt, where the transistors fall to -5.8 dBm. The transistors'
   3f0 at C3 grows as about A^1.6 because a smaller drive steers less of the tail. The core's
   current scale now follows (Vos / Vos_fit)^mu, fitted to the 3f0 at C3 at -5 and +5 dBm of the
   detector testbench, and the model reads -7.4 dBm at -5 dBm (make model-sweep and the tone runs
   of make check on commit 33934e2 before, make model-sweep on ecb59aa after).

Fit swung between runs
   With every parameter turned at once, the fit at fast had not settled after twelve runs (residual
   1.75 in the make check run on commit 13ebaff). The drive moved every other figure, the model
   core was held at the transistors' Vos by an offset that lagged one run behind, and a move of
   the null or of nu changed the ratio of drive to tuned amplitude and with it the 3f0 line. The
   drive is now fitted first, the core testbench runs with a detector card whose Vos is the
   transistors' own, and the 3f0 and 5f0 currents are turned as they flow at the fitted drive.
   The fit then settles in 10 to 17 runs (make check on commit ecb59aa).

D1 phase fitted across the wrap
   With the new input stage the transistors' D1 phase at slow is -178 degrees. The model's first
   step landed at +168.5 degrees, the fit read an error of -347 degrees and added 50 fF to the D1
   capacitance on every run, so the drive stage ended on its first guess and the core was fitted at
   0.72 V of drive against 0.96 V (fit residual 29 at slow, model testbench on commit 19c3461). The
   phase is now read within half a turn of its target.

Output pair too linear for the current-sink tail
   The old model pair compressed at a fitted current that the fit drove to its bound, which suited
   the resistor tail. With 11 mA of sinks the transistor pair limits hard, and under the 3f0 swing
   it passes f0 and 5f0 at 4 to 6 dB less than a linear stage, so the model's worst-spur HRR was
   4.6 to 7.8 dB under the transistors' at every corner. The pair now steers a fitted current as a
   tanh of its base voltage behind one pole, fitted to the gains at 3f0, f0 and 5f0 together from a
   Jacobian probed at the first run; fitted one at a time the three knobs oscillated.

Output stage of the fit stopped after the neutralizer change
   With the core's neutralizers cut to Nx=3 the f0 at C3 fell to 44 to 49 dB under 3f0 while its
   5f0 stayed, so the f0 at the load came mostly from the output pair's mixing, whose phase the
   model does not hold. The transistors' ratio of f0 at the load to f0 at C3 became -13.0, -21.3
   and +1.1 dB at tt, slow and fast, the output stage of the fit stopped at a residual of 24 at
   tt, and the model read HRR to f0 3.8 dB from the transistors there. Moving C_C3 from 71 to 60 fF
   and C_out from 80 to 97 fF made the fit converge at tt (0.37 dB of agreement) but not at slow
   and fast (hand runs of the model testbench on copies of commit 4fbd96e). The change of design
   in the two notes below closed it (doc/attempts/model_agreement.rst).

Model's 3f0 current in antiphase with the transistors'
   The fit matched the size of every line at C3 but no phase but the drive's, and a positive I_3
   put the model's 3f0 at C3 129 to 132 degrees from the cube of the drive where the transistors'
   sits 8 to 25 degrees from it; C_C3, set to 60 fF to make the output stage converge at tt, tuned
   the C3 tank high. With the wrong sign the f0 that Vos moves also pointed the other way. The
   3f0 term now carries a minus sign, the capacitance at C3 is fitted to the 3f0 phase at C3, and
   the direction of the f0 that Vos moves (which the core testbench now prints) is fitted by an
   angle of its own (hand runs of the fit on the working tree of commit 1df372e).

Model pair's bases behind a pole, with the 2f0 trap left hanging
   The model's output pair took its base voltage from C3 through one internal pole, and the
   network's 2f0 trap across BP and BN hung on 1 Gohm. The trap is capacitive at f0 and inductive
   at 3f0 and 5f0, so the transistors' bases see C3's f0 at 0.38 to 0.58 of its size and its 3f0
   and 5f0 at 0.80 to 0.85, where the pole passed f0 best. The model's bases are now the block's
   BP and BN, driven through the schematic's coupling capacitors and loaded by a fitted base
   capacitance, so the trap acts on them as on the transistors.

Drive tolerance too loose for f0
   At 1% on the drive the fit left A 0.8% high at tt, which put Vos 1.7 mV high and f0 at the load
   2.2 dB off. The drive is now fitted to 0.2%.

Model detector stuck at zero bias beside transistor cells
   In a deck that mixed the model's detector with transistor cells, gmin stepping left the model's
   bias at minus its seed, the unstable root of its start-up equation, so nothing started. This was
   met in a hand experiment while fitting the output pair, where the detector module was replaced
   by fixed sources; the model testbench's own decks run either all four model blocks or all four
   transistor blocks.

Band fit's output knobs stopped the pair's stage
   The first cut of the band and drive fit also turned C_out to the output pair's 3f0 gain at
   11.7 GHz over 13.3 GHz and a linear share G_lin of the pair's drive to its compression between
   -5 and +5 dBm. Both moved the pair's other figures as much as their own, so the pair's Newton
   stage jumped between runs: with G_lin turned inside the stage the fit stopped at residuals of
   5.6 at tt and 9.0 at fast, and with G_lin turned alone after the stage at 34 and 33, where the
   compression stage's best run took the 3f0 gain 3 dB off (hand runs of the band fit on the
   working tree of commit 2966779). Both knobs were left out; the two figures are printed and the
   comparison of make model-sweep shows what they cost at the band's edges and the drive's ends.

Model's wake-up stopped at its first step
   The first sweep of the new model (make model-sweep on commit e153915) failed the model's wake
   run at every corner, with a time step too small 5 to 21 fs after the start on an implicit
   equation of the core, and a model tone run at slow and 13.4 GHz ran for 16 minutes before it
   was stopped. The core took the derivative of its drive inside its nonlinear terms, and with the
   bias off the tuned amplitude is near zero, so r² and q grew without bound. The drive's
   quadrature is now a node of the core module and r² and q are bounded as u is; the wake runs at
   tt and slow and the tone at slow and 13.4 GHz then finished in 3 to 9 seconds (hand runs with
   that sweep's cards).

Sweep's centre fit past signoff's time-out
   A make model-sweep on commit 9efb4ba ran beside .ci/run and started its transistor runs beside
   the centre fit; with the machine shared, the model testbench's command passed signoff's
   30-minute limit at two corners and the sweep had no cards there. The centre fit now runs alone
   on its three cores before the transistor runs start (commit 55671d9), and took 14 minutes in the
   recorded sweep.

Pair's 5f0 gain out of reach at the larger drive
   With the drive raised for slow transistors hot, the 3f0 at C3 rose to 380 mV at tt and the fit
   stopped at a residual of 3.05 there (``make check`` in .ci/run on commit a57471a), because the
   output pair's 5f0 gain over its f0 gain was 0.9 dB above the transistors'. C_out and V_out
   moved that figure and the pair's f0 gain over its 3f0 gain the same way, so no pair of them
   met both, and more runs of the stage took the residual only to 2.77 (``signoff sim`` of the
   model testbench). The pair now carries a first-order lag T_pair, its transit time, which is
   fitted to the 5f0 gain while C_out is held at 97 fF; the fit then ends at 0.83, 0.88 and 0.79
   at tt, slow and fast (``signoff sim`` of the model testbench on the working tree of commit
   1f73744).
