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

Review of the first circuit
---------------------------

The first transistor-level circuit (commit 633ac15) was read against its own records at every
corner, with copies of tone run for 24 ns. The cases below held for that circuit. The last column
names the check that now covers each case, and the fix column gives the figures of the design as
it stands, from ``signoff sim`` runs of commit 357fd06 on the extracted core unless the README's
results table is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - tone read its spectrum over the 16 periods ending at 8 ns while Vos was still 3 to 5 mV
       from its final value. At fast and 0 dBm HRR read 30.7 dB there and 29.9 dB at 24 ns.
     - high
     - tone runs 20 ns and prints hrr_drift_db and p3f0_drift_db, the change against the 16
       periods ending 4 ns earlier. The slow tail of Vos was removed at its source (Design
       failures, slow tail of Vos). Drift is 0.01 to 0.25 dB at the three corners.
     - the project's rows tone_settled, tone_range_settled and tone_mismatch_settled (HRR) and
       p3f0_settled and p3f0_band_settled (P3f0), each at most 0.3 dB at every corner
   * - 13
     - wake took its settled reference from the last window of a 30 ns record, and at slow the
       HRR of that window was still rising (28.7 dB at 28 ns, 31.5 dB at 30 ns).
     - high
     - wake prints the change of the 3f0 line and of HRR between its last two separate windows
       of 8 periods.
     - the project's row wake_settled (at most 0.1 dB, every corner)
   * - 14
     - 5f0 limited HRR, 29.9 dB at fast and 0 dBm and 19.1 dB at fast and +5 dBm.
     - high
     - The 2f0 common mode at D1 that made most of it is gone (case 20), and a series 5f0 trap
       across the output, counted in the 3f0 tuning, takes 5f0 down by about 4 dB more. HRR at
       0 dBm is 37.1 dB at tt, 34.3 dB at slow and 34.5 dB at fast, and 36.3 dB at fast and
       +5 dBm.
     - hrr and hrr_input_range, every corner
   * - 15
     - The block benches drove the core and detector from ideal sources into stand-in loads, so
       the core bench nulled f0 at 220 mV for A = 0.7 V while the macro ran at 249 mV.
     - medium
     - The input, core and detector testbenches now hold their block in the macro's own
       surroundings (the other blocks, the inductors and traps of addit_network, the balun and
       the load). The core bench moves Vos by a source between the drawn detector and the core;
       at zero offset it gives 7.57 mV of f0 at C3 at 66.4 degrees against the drive, where tone
       gives 7.52 mV at 65.0 degrees (tt, commit 8e50d48), and it finds the core's own null from
       a second run 2 mV higher. The model carries f0 as a term in phase with the drive that
       grows with the distance of Vos from the null, fitted to that null and slope, and a
       quadrature feedthrough fitted to the floor (Behavioural model).
     - core_block (vos_mv, c3_f0_mv, c3_f0_deg, core_null_mv) against tone (vos_mv, a_d1_v,
       c3_f0_mv, c3_f0_deg); the row core_f0_floor of signoff/addit_core.toml; model_agreement
   * - 16
     - The input pair's VCE peaked at 1.91 V at fast and +5 dBm; the kit's process specification
       gives npn13G2 a BVCEO of 1.4 V minimum and 1.6 V typical.
     - medium
     - The pair's bases sit on a divider at 0.9 of VDD, which lifts the tail to about 0.6 V at
       fast, where A is largest. The input pair peaks at 1.59 V (tt, 13.3 GHz) and 1.54 V at fast
       and 13.3 GHz (tone runs on commit a57471a), and its average is 1.0 V or less. Each base sees about 1 kohm to a biased
       node rather than the open base that BVCEO assumes. The price is VBC: at slow the pair's
       VBC peaks at 0.48 V at 0 dBm and 0.65 V at +5 dBm, above the plan's 0.3 V. The forward
       base-collector current at -20 C is part of every simulation, and the figures at slow and
       +5 dBm keep their margins, so the divider was not lowered, which would take the same
       voltage from the sinks' 0.36 V of VCE. These figures come from the ``make check`` run on
       commit 5af8d9f.
     - tone prints vce_avg and vce_peak of each group; the input testbench prints vbc_max_v
   * - 17
     - quiet raised EN at 1 ns and kicked at 4 ns, before the macro had woken, so the kick reached
       the output at 1.3 uV.
     - medium
     - quiet starts from the operating point with EN high, kicks differentially through the
       balun at 1 ns and steps the rail by 5 mV through 0.5 ohm at 3 ns, and reads the strongest
       line from 10 to 15 ns. In the ``make check`` run on commit b91ab0f the kicks reach the
       output at 55 to 60 mV and 4.9 to 5.0 mV and ring down at 90 to 92 and 11.7 to 12.0 dB/ns
       at the three corners.
     - stability; quiet prints kick_differential_mv, kick_supply_mv and both decays
   * - 18
     - A fault patched into the schematic of a drawn block moves no figure, because the benches
       simulate its extraction.
     - high
     - With every block drawn, each circuit fault patches the block's schematic and its layout
       script alike and is rebuilt with make layout, so that LVS matches and the extraction carries
       the slip: a series termination leg ten times too long in addit_input, which p3f0 no longer
       catches since the drive was raised (a listed miss in signoff/pending), and a tail resistor
       ten times too long in addit_output (caught by the model's output row). Interstage
       inductors ten times too large in the network are caught by p3f0. The layout fault patches
       the core's layout script alone and is caught by LVS.
     - the faults check of signoff/addit.toml and signoff/addit_core.toml
   * - 19
     - 37 tone runs of a settled record, the model bench, faults and the drawn blocks add up to
       about 210 CPU-minutes.
     - high
     - The Vos tail is gone, tone integrates with the trapezoidal rule, which stays within 0.1 dB
       of gear at 0.25 ps at every corner, and then at 0.75 ps, 0.05 to 0.17 dB under 0.5 ps
       (Design failures). The core and input testbenches set that method after every reset,
       quiet is one run a corner, the faults aim at p3f0, LVS and the model's output row at tt
       alone, and the model testbench takes the transistors' tone from the core testbench's run
       at the macro's own Vos.
     - the closing notes give CPU time per bench
   * - 20
     - The common-mode tank at D1 resonated near 2f0, putting 143 to 320 mV of 2f0 common mode
       on D1 and swinging Vos by 26 to 51 mV at 2f0.
     - high
     - One coupled, centre-tapped f0 inductor (k = 0.8) fed through 4 ohm at its tap. D1 carries
       6.6 to 18.4 mV of 2f0 common mode, 18.4 mV at fast and +5 dBm.
     - tone prints cm2_d1_mv and vos_ripple_mv
   * - 21
     - The input sinks sat at 0.15 V of VCE with VBC at +0.63 V.
     - medium
     - The shift resistor is 50% longer. The sinks' VCE stays above 0.28 V at the bottom of the
       swing at every corner.
     - tone prints vce_min_sink_v and vbc_max_sink_v
   * - 22
     - The 6 fF neutralization capacitors tracked the quad's Cbc only while both moved together,
       and would lose about 5 dB of the core's f0 null at crossed corners.
     - medium
     - Two npn13G2 base-collector junctions of Nx = 4 with the emitter tied to the base, placed at
       the ends of the quad's common-centroid row. The f0 left at the core's own null on the
       extracted core is 42.7 dB below 3f0 at C3 at tt and 40.3 to 44.5 dB at the crossings of
       passive and transistor corners.
     - the row core_f0_floor of signoff/addit_core.toml; the crossing runs
   * - 23
     - The bias depended on beta. With half beta the output tail fell from 7.15 to 6.01 mA and
       P3f0 by 1.5 dB.
     - medium
     - The output pair runs on four nx = 10 HBT sinks mirrored 1:20 from a reference whose own
       base current through 1.7 kohm cancels the sinks' base current, and the input tail is
       compensated the same way with 10.4 kohm. In a DC testbench half beta moves either tail by
       0.2% or less (DC testbench runs while designing), and the tone at tt moves P3f0 by 0.13 dB
       (make crossings on commit 19c3461). The core's tail mirror keeps its 1:36 ratio, because a
       beta helper needs two VBE of headroom that 1.425 V does not leave.
     - the tt_half_beta run of make crossings (Crossings)
   * - 24
     - The output pair's bases were fed at DC through 2.2 kohm from a 4.6 kohm node, close to an
       open base, while VCE peaked at 1.54 V.
     - medium
     - The bases sit on a resistive divider at 0.86 of VDD, about 1.15 kohm at DC, switched off in
       sleep by an NMOS in its lower leg, and the input pair's bases on one at 0.9 of VDD, about
       1 kohm. The output pair's VCE peaks at 1.25 V at slow and 1.20 V at fast, and the output
       swing at fast is 0.45 V differential at most (``make check`` on commit 5af8d9f).
     - tone prints vce_peak_output_v and line3_mv
   * - 25
     - P3f0 at slow and 0 dBm was 0.17 dB from the specification's -6 dBm at the band centre.
     - medium
     - A larger input tail, an output stage fed through 123 fF and tailed by 11 mA, and LIN and
       LMID retuned, from a ledger of dB per mW (doc/attempts/p3f0_band.rst). P3f0 is -4.2 dBm or
       more at every corner and band edge (``make check`` on commit 5af8d9f).
     - p3f0 and p3f0_band

Review of the changes to the architecture
-----------------------------------------

Three changes were reviewed by a reviewer who had no part in them, working from the specification,
the plan and the netlists of commit e8580e4: the centre-tapped, coupled f0 inductor at D1, the
junction neutralizers, and the detector with half the resistances at twice the current. The
reviewer ran short ngspice simulations of copies of those netlists. The findings and what was
done with each follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - On the extracted core with the schematic detector, f0 at C3 is 21 mV at tt against 5.8 mV on
       the schematic, and HRR at slow falls to 25.6 to 31.7 dB, limited by f0. The junction size
       was chosen on the schematic, and the wiring of the drawn core (8.3 to 8.6 fF from b3 and b4
       to VSS among it) moves the divider and the null.
     - high
     - Vos was re-centred on the extracted core and detector (the follower divider and R1), so the
       macro runs 6 mV below the core's own null at tt. HRR at 0 dBm is 33 dB or more at every
       corner in the README's results table, limited by 5f0 at slow and by f0 at fast.
     - hrr at every corner on the extracted core; core_f0_floor
   * - 27
     - Each junction neutralizer adds about 3.3 fF of collector-substrate capacitance to its C3
       node, and the extracted core adds more, so the slow C3 tank fell from 33.2 to 30.0 GHz at
       the quiet point and the output at slow to -8.05 dBm.
     - high
     - Both 3f0 tanks were retuned on the extracted core (the C3 trimming capacitor, LMID and
       LOUT), a few percent above 37.5 GHz at tt.
     - p3f0 and p3f0_band at every corner
   * - 28
     - The wake-up at slow stays at 22 ns with either detector, because the follower base networks
       (7 um of rhigh, about 24 kohm when cold, into about 90 fF) recover Vos with a 3 ns time
       constant after the replica has pulled VB1 down.
     - high
     - The follower base resistors were cut to 1.8 um, the length of the replica's, and R1 was
       lengthened to re-centre Vos.
     - wake at every corner, with the project's row wake_settled
   * - 29
     - At equal drive the new detector set Vos 10 to 13 mV below the old one, more than the 3 mV
       budget, because each 1 um rppd has 70 ohm of contact resistance and the sinks give 76 to
       80% of their nominal current.
     - medium
     - Re-centred on the extracted blocks, as in case 26.
     - core_block (null_offset_mv) against tone's vos_mv
   * - 30
     - The 2f0 ripple of VB1 - VB2 is 1.26 mV at tt and 1.8 mV at fast and +5 dBm against the
       plan's 0.5 mV. The base networks reduce it to under 20 uV at the bases, by hand. The ripple
       between the bases (vos_ripple_mv, 8 to 12 mV) comes from the bases' own rectification and
       the residual common mode.
     - low
     - Not changed. The plan's budget applies to the bases, where the detector's share is small.
     - tone prints vos_ripple_mv
   * - 31
     - The 4 ohm tap resistor drops 16 mV at slow, and the input pair's VBC peaks at 0.31 V at slow
       and +5 dBm, 0.43 V with the later lift of the input bias, against the plan's 0.3 V.
     - low
     - Not changed. The lift keeps the input sinks out of saturation (case 21), which the plan's
       0.25 V sink budget needs more than the pair's VBC.
     - the input block testbench prints vbc_max_v_p5
   * - 32
     - The tap resistor was 0.4 um long, under the kit's minimum rppd length of 0.5 um.
     - low
     - 50 um wide and 0.5 um long, about 4 ohm.
     - the netlist; no drawn macro exists

Review of the plan for closing the rows
---------------------------------------

The work on commit a44fafe was read from the tone records of a clean-clone ``make check``, stage
by stage, and the plan for closing the rows was then read by a reviewer who had no part in it. The
cases below held for the plan as first drafted. The fix column gives the figures of the design as
it stands, from ``signoff sim`` runs of the tone testbench (20 ns records) and of the core and
detector testbenches on commit 19c3461 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - A voltage gain of 1.6 from C3 to the load would need a 12 to 13 mA output tail, and at
       fast 0.56 to 0.61 V at the load and a VCE of 1.60 to 1.63 V, because the 23 ohm tail gave
       only 7.7 to 9.4 mA and the stage was current-limited.
     - high
     - No gain budget. The output pair runs on 11 mA of HBT sinks and is fed through 123 fF, and
       the load over C3 is 1.20 (slow) to 1.58 (fast) at 0 dBm. The swing at fast is 0.45 V
       differential at most (13.3 GHz), and the output pair's VCE peaks at 1.25 V.
     - p3f0_band; tone prints line3_mv and vce_peak_output_v
   * - 34
     - Stagger tuning cannot hold 3f0 at C3 flat within 1.5 dB across the band, because the D1
       tank and the 3f0 tanks move together with the corner, and tuning LIN up for slow raises
       the input pair's VCE at fast and 13.3 GHz.
     - high
     - No flatness budget. The weak cases were budgeted: P3f0 at slow and 13.3 GHz is -3.22 dBm and
       at fast and 11.7 GHz -4.17 dBm. The input pair's VCE peaks at 1.41 V at fast and 13.3 GHz.
     - p3f0_band; tone prints vce_peak_input_v
   * - 35
     - Spending current on gain and on a low-Q D1 tank would take tt to 41 to 42 mW.
     - high
     - A ledger of dB of P3f0 per mW at the two weak cases (doc/attempts/p3f0_band.rst) put the
       current into the input tail, which pays 1.4 to 1.7 dB/mW, against 0.07 to 0.28 dB/mW for the
       core and output tails. Active power at tt is 35.0 mW.
     - power; the ledger
   * - 36
     - The detector's line Vos(A) crossed zero at -38, -55 and -22 mV, so Vos sat 8 to 25 mV under
       the core's null and f0 at C3 reached 33 mV at fast and -5 dBm. The draft also put the
       detector's settling after the tuning.
     - high
     - The detector's offset came from the sink currents' drop in R1 and R2, which follows the
       sheet resistance (Design failures). The follower and replica currents were doubled from a
       master line of half the width, R2 halved, a quarter of RE made rhigh, and R1 and RE fitted
       to the core's null at the three corners. From -5 to +5 dBm Vos is within -1.8 to +6.0 mV of
       the core's null (the 3 mV aim is missed at 0 dBm at tt and slow), f0 at C3 is 7.4 mV at
       most, and HRR over the input range is 36.1 dB or more (slow, -5 dBm). The settling was done
       first, and the detector testbench settles in 5.0 ns at slow.
     - hrr_input_range; the core testbench's vos_mv against core_null_mv; detector_settle
   * - 37
     - The core testbench, the model's band fit, detector runs over a wider drive and the model
       fault's rerun would take ``make check`` to about 200 CPU-minutes, and an output block
       testbench that runs the whole macro at each band point would add 24 more.
     - high
     - The tone testbench records 14 ns instead of 20 ns, now that Vos settles in a few
       nanoseconds. Every drift row still holds (0.20 dB at most, at slow, against 0.3 dB), and
       HRR and P3f0 read within 0.13 dB of the 20 ns record at every corner and drive. The output
       block testbench runs at 12.5 GHz alone, with the input block undriven and D1 fed by a
       current across the f0 network, so one run takes 1.4 to 2 CPU-minutes. With four extracted
       blocks a tone run at tt takes 113 CPU-seconds against 100 before the input and output blocks
       were drawn (the two runs side by side on one machine), and the model testbench about 10
       CPU-minutes a corner, because its fit runs to its cap at slow and fast. ``make check`` on
       commit d8c1d59 took 212 CPU-minutes alone on the machine, over the 170 aimed at. The model's
       band and drive fit runs in ``make model-sweep`` outside CI; with it the model testbench's fit
       takes 19 to 22 model runs a corner against 30 at its cap before, and ``make check`` on commit
       9efb4ba took 213 CPU-minutes (.ci/run on a clean clone, with make model-sweep beside it),
       so it did not grow.
     - the closing notes' CPU times; tone_settled, tone_range_settled, tone_mismatch_settled
   * - 38
     - The draft's held-out points for the model included 11.7 and 13.3 GHz, which the same part
       fitted, and -5 and +5 dBm, which the detector's fit reads.
     - low
     - The band and drive fit of ``make model-sweep`` reads the core testbench at 11.7 and
       13.3 GHz and at -5 and +5 dBm beside 12.5 GHz and 0 dBm, and no fit reads 12.1 or 12.9 GHz
       or -10 or +8 dBm. The sweep runs the transistor macro at all nine points of each corner and
       marks each point fitted or held out in its comparison table, with each miss listed. On
       commit 55671d9 10 of the 12 held-out points lie within 1 dB on P3f0 and 3 dB on HRR; at
       -10 dBm the model's P3f0 reads 3.0 dB (tt) and 4.0 dB (fast) above the transistors'.
     - make model-sweep's comparison table (doc/model-sweep.rst)
   * - 39
     - The draft quoted sample 4 for the mismatch run, while the failing sample was 11, whose 2f0
       the output stage already attenuated by 5 dB.
     - low
     - The 2f0 trap across the output pair's bases was sized on copies of samples 11 and 13. Over
       the row's 16 seeds the worst sample reads 35.7 dB, and over 48 seeds 34.2 dB, with the 32
       seeds beyond the row never tuned on (doc/attempts/hrr_mismatch.rst).
     - hrr_mismatch; the 48-sample run
   * - 40
     - Extracting the core cost up to 4.6 dB of P3f0 before retuning, and drawing the input and
       output blocks after the margins were spent could take them back.
     - low
     - Estimated from the placement before drawing: a few fF at D1 (the pair's collector straps),
       about 5 fF at C3 (the coupling capacitors' straps) and up to 20 fF at each output, where the
       tracks must be wide. The extraction gave 4.7 fF at D1, 5.4 fF at C3 and 19 fF at each
       output, of which 6.8 fF is across the pair. With all four blocks extracted the weakest band
       points were slow at 13.3 GHz (-4.45 dBm) and fast at 11.7 GHz (-4.30 dBm), and LOUT was cut
       from 0.105 to 0.100 nH to balance them (doc/attempts/p3f0_band.rst, attempt 5).
     - p3f0, p3f0_band, hrr on the four extracted blocks

Review of the work with every row met
-------------------------------------

The work on commit 556e3e3 was read from a clean-clone ``make check`` (every row met), its tone
records and the block netlists, against the specification's description of the blocks. The cases
below held for that commit. Their fixes are those of commits 305c519 to the commit of this table,
and the figures are ``signoff sim`` runs on the working trees named in each row, at 0 dBm and
12.5 GHz unless named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The specification describes the output block as a pair with a resistor-defined tail, and
       the design's tail was four nx=10 HBT sinks mirrored from a PMOS-boosted reference. The
       beta sensitivity that led there came from bases on 2.2 kohm from IBO, and a plain resistor
       under a fixed divider drifts with VBE (about 0.30 V across it at slow against 0.58 V at
       fast).
     - high
     - A 32 ohm rppd tail whose bases are fed through 1.65 um rppd from a diode connected nx=4
       replica with its own emitter resistor, at 0.5 mA from the block's PMOS mirror of IBO, with
       21 kohm in the replica's base for the pair's base current. The pair's collectors carry
       8.9, 8.0 and 9.5 mA quiet and 9.5, 8.5 and 10.1 mA driven (tt, slow, fast) and the tail
       node sits at 0.30 to 0.31 V at every corner (output testbench in ``make check`` on commit
       4ebcd0f). The output swing at fast is 0.435 V peak differential at most (13.3 GHz) and the
       pair's VCE peaks at 1.43 V (tone testbench, same run). Half beta moves P3f0 by 0.29 dB at
       tt (a tone run with the kit's vbic_ibei doubled, on the schematic output block of commit
       bf08c67).
     - output_gain and output_block's tail currents; tone's vce_peak_output_v; the half-beta run
       (a corner with the kit's vbic_ibei doubled, outside CI)
   * - 42
     - The 2f0 trap's 2 nH inductor sat inside addit_output, while inductors are lumped models
       kept outside the drawn cells.
     - medium
     - The whole series trap (2 nH with its loss and the 3.63 um MIM) moved into addit_network,
       with BP and BN as ports of addit_output. The tone testbench read the same HRR and P3f0 to
       four digits before and after (42.502 dB, -1.2702 dBm at tt on commit 305c519).
     - the output block's LVS against its schematic in signoff/addit_output.toml
   * - 43
     - core_f0_floor read 35.74 dB at tt against 35 dB, because the junction neutralizers were
       sized for 400 fF of coupling and 0.75 V of drive, and the design had 300 fF and 0.93 V.
     - medium
     - Neutralizers of Nx=3 rather than 4, and the core redrawn. The floor reads 44.5, 46.4 and
       48.9 dB (tt, slow, fast; ``make check`` on commit 4ebcd0f). Nx=2 would read 53.7 dB at tt but gives up 3.1 dB of the macro's
       HRR, because the excess junction also takes 5f0 off C3 (Design failures). With f0 at C3 this
       far down, the f0 at the load comes mostly from the output pair's mixing, and the model no
       longer agrees with the transistors at slow and fast (doc/attempts/model_agreement.rst).
     - core_f0_floor in signoff/addit_core.toml; model_agreement
   * - 44
     - Found while drawing. The output tracks must carry about 5 mA a side and lie side by side
       to the pair, and the first drawing coupled OUTP to OUTN by 10.5 fF and gave OUTP 7.2 fF to
       the tail against 2.6 fF for OUTN.
     - medium
     - Tracks of 3.5 um doubled in Metal3 with a 2 um gap, the tail strap in Metal5 over them.
       The drawn block adds 19.1 and 19.0 fF to OUTP and OUTN, 6.8 fF of it across (extraction by
       ``make layout`` on commit bf08c67), and LOUT was retuned (case 40).
     - output_gain; p3f0_band
   * - 45
     - Found while drawing. The drawn input tail carries 46.6 fF against the 5 fF wire load of
       the schematic, because the six sinks, their resistors and the reference sit in one array
       around it.
     - low
     - Not changed. With the drawn input block alone A moved from 0.908 to 0.924 V and HRR and
       P3f0 read within 0.1 dB of the schematic (tone runs at tt on commit e67907a), and common
       mode at D1 stays 58.3 dB or more below A at every corner (``make check`` on commit 4ebcd0f).
     - input_d1_common_mode in signoff/addit_input.toml
   * - 46
     - Found while drawing. The plan asks for the input pair interdigitated or in common centroid
       about one axis, and the pair is two nx=4 devices, one a side.
     - low
     - The two devices are drawn as exact mirror images about the block's axis, so D1P and D1N
       carry equal wiring (4.66 fF each). Splitting them into units would need new instances in
       the schematic, and the extraction merges parallel units into one device (Design failures,
       extraction merges matched units), so the kit's per-instance area draw would not shrink.
       Common mode at D1 stays 58.3 dB or more below A at every corner.
     - input_d1_common_mode in signoff/addit_input.toml; hrr_mismatch
   * - 47
     - Found in use. A reference switched on with EN must first charge the mirror gates, so the
       wake-up misses 20 ns, and the band-edge output holds at 0 dBm but not at -5 dBm hot.
     - medium
     - README and datasheet require the reference live in sleep and name the band-edge drive.
     - wake; p3f0_band
   * - 48
     - With slow transistors at 85 C, a crossing no corner runs, the band-edge output fell to
       -7.7 dBm (commit 11d263a), as the quad's crossings soften hot.
     - high
     - Input tap 0.75, IBIN 233 uA, LMID 3% lower.
     - p3f0_band of crossings/addit_crossings.toml
   * - 49
     - Found in use. Detector sink rows lay 44.4 um from their tie (commit 8370636), past
       LU.b's 20 um. The kit's deck judges whole shapes and passed them.
     - medium
     - A tie strip between the rows (13.2 um, .ci/run on c60a776).
     - ``make latchup``
