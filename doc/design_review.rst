Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked only from
the requirements and the plan. They worked concrete cases by hand and ran no simulation. The plan
was then fixed. Every finding is listed below with the test or run that now covers it. Findings 10
and 11 came from a second reading of the plan and the specification, also without simulation.
Both held for the plan and were checked here by the benches named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Asleep at the fast corner, clamping VB1, VB2 and the core bases to VSS puts R1, R2 and the
       bias resistors across the rail, about 1.2 mA against 2 uA, and an NMOS switch cannot pull a
       PMOS gate to VDD.
     - high
     - No node fed by a resistor from VDD is clamped. Series switches open every branch of the
       distribution, the sink bases (fed by currents) are clamped, and a PMOS switch pulls the
       PMOS gate line to VDD.
     - pd_current at fast; the pd bench prints the rail current of the input, core, output and
       bias branches, with the reference off and live.
   * - 2
     - Detector at slow and 1.425 V with followers DC-coupled to D1 and a PMOS mirror: the
       followers saturate (VBC of +0.6 to +1.2 V) and Vos is lost.
     - high
     - Followers and replica AC-coupled and biased near 1.1 V, RE between their emitters, R2 and
       R1 from VDD forming VB2 and VB1, no PMOS mirror in the signal path.
     - detector_block bench: Vos against A and the worst VBC and VCE of the detector HBTs at the
       largest drive, at every corner.
   * - 3
     - Input pair with a resistor tail at slow and +5 dBm: the tail rectifies, A spans 4 to 6 dB
       and common mode at D1 is only 36 to 38 dB below A.
     - high
     - Input AC-coupled from a tap at 0.55 of the swing, npn13G2 current-sink tail mirrored from
       IBIN, termination legs split to VSS so the tap also divides common mode.
     - hrr_input_range at every corner; input_block bench prints A, common mode below A and the
       third and fifth harmonics at D1 for -5, 0 and +5 dBm.
   * - 4
     - The limiting pair's third harmonic reaches D1 only 28 to 30 dB below A and moves the core's
       crossings, leaving f0 and 5f0 about 20 dB below 3f0 at any Vos.
     - medium
     - LTRAP, a series 3f0 trap across D1P and D1N, holds the third harmonic 40 dB or more below A.
     - input_block bench (h3_db); hrr and hrr_stretch.
   * - 5
     - Vos accuracy: a fixed replica ratio, the core's own optimum, self-heating and single-unit
       matching add up to more than the 6 mV that 15 dB of f0 rejection allows.
     - medium
     - Detector gain and offset fitted to a transistor-level sweep of the core's optimum at each
       corner, matched devices split into two or more instances.
     - core_block bench (optimum Vos at A of 0.4, 0.5 and 0.7 V at each corner); detector_block
       bench; hrr_mismatch.
   * - 6
     - Wake-up at slow: 100 uA charging the mirror gates and the base networks gives 15 to 19 ns
       against 20 ns.
     - medium
     - IREF keeps the master gate line live in sleep, series switches open the branches, every
       node is budgeted as C times its step over its charging current.
     - wake at every corner; the wake bench prints when VB1, VB2, IBIN, IBC and IBO reach 98% of
       their final values.
   * - 7
     - Output at fast and 11.7 GHz: 8 mA into the loaded-Q 1.5 tank with both 3f0 tanks tuned
       high gives -4 to -5.7 dBm against -6 dBm.
     - medium
     - Output tail of about 10 mA, both 3f0 tanks centred between their slow and fast tunings,
       VCE at fast held to 1.6 V.
     - p3f0_band at every corner; tone prints the largest VCE of the output pair and core.
   * - 8
     - HRR at fast: the 3f0 tanks tune 3 to 5% high and leave 5 to 7 dB for 4f0 and 13.6 dB for
       5f0, so HRR falls to about 31.7 dB before extraction.
     - medium
     - Tanks centred between corners, core targets of 30 dB for 4f0 and 22 dB for 5f0, a trap
       where margin is short.
     - hrr at every corner.
   * - 9
     - quiet with no input: a symmetric netlist with silent devices never starts a differential
       oscillation, so any mode with a Q under about 30 passes unseen.
     - medium
     - One 20 ps differential kick at the balun 3 ns after EN, with OUTP, OUTN and their
       difference observed from 15 to 20 ns.
     - stability at every corner; quiet prints the kick's peak at the output (kick_uv, 1.3 uV at
       tt in a ``signoff sim`` run on commit 297394c).
   * - 10
     - A 3f0 trap across D1 is inductive above 3f0 and resonates with the remaining D1
       capacitance near 5f0. The input block bench at fast shows it: run by hand on commit
       297394c with the 5f0 trap deleted, it puts the fifth harmonic at D1 33 dB below A at
       0 dBm and 26.5 dB at +5 dBm.
     - medium
     - A second series trap at 5f0 (0.435 nH with 15 fF) across D1P and D1N, counted in the f0
       tank. With it the same bench gives 51 dB and 44 dB (``make check`` and ``make blocks`` on
       that commit).
     - the project's row d1_fifth (input_block.h5_db_0 of 40 dB or more) at every corner; hrr.
   * - 11
     - The power-down row is measured with the reference off, so a fault that leaves the mirror
       branches on while EN is low draws nothing there, yet takes several milliamperes in the
       radio, where IREF stays live in sleep.
     - medium
     - The pd bench measures the asleep rail current twice, with the reference off and with it
       live at 100 uA, and prints the larger as i_vdd_ua.
     - pd_current and the project's row pd_current_reference_live (i_vdd_ua_ref100) at fast.
