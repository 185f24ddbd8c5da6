Behavioural model
=================

The model replaces the four blocks of the macro with Verilog-A modules (model/) and keeps the
network of spice/addit.spice as it is: the inductors with their fixed series resistance, the traps,
the tail inductor and the wire loads. spice/addit_model.spice defines the four blocks under the
schematics' names and ports, so every testbench that includes spice/addit.spice runs on the model
when it includes spice/addit_model.spice in place of the cells. OpenVAF compiles each module with a
generic target into build/ (``make model``). Every module is continuous in time: its states are
ddt terms and its switching is tanh, so no event or delay construct is used.

Equations
---------

Input pair (addit_input_va)
   Each input leg is the schematic's 50 ohm to VSS, split so that the pair sees 0.55 of the leg
   voltage. The pair is a tanh transconductor into D1,

   i(D1P) - i(D1N) = b · I_in · tanh(0.55 (v(INP) - v(INN)) / V_in),

   where b is the share of full bias that the bias line IBIN carries (0 to 1 V) and C_D1 to VSS
   on each side stands for the collectors and every input that loads D1.

Tripler core (addit_core_va)
   The core follows Eq. 7 of Pirbazari and Mazzanti, "E-band Frequency Sextupler with >35dB
   Harmonics Rejection over 20GHz Bandwidth in 55nm BiCMOS" (Section IV), with the amplitude A of
   that equation replaced by the amplitude A_t for which the bias is tuned. Eq. 8 of the same
   section makes Vos proportional to A; the model allows a power law fitted to the core's own slope,

   A_t = A_null · (Vos / Vos_null)^nu,   u = v(D1P, D1N) / A_t,

   i(C3P) - i(C3N) = b · (Vos / Vos_fit)^mu · (I_3 (4u³ - 3u) + I_5 (16u⁵ - 20u³ + 5u))
   + C_ft · d v(D1P, D1N)/dt.

   The factor (Vos / Vos_fit)^mu carries what Eq. 7 leaves out: a smaller drive steers less of the
   tail current, so the transistors' 3f0 at C3 grows with A (as A^1.6 at tt in the tone runs at -5,
   0 and +5 dBm of make check on commit 33934e2) even with the bias tuned.
   It follows Vos, which tracks A, and is one at Vos_fit, the detector's Vos at the fitted drive,
   so that it moves no figure of the core testbench.

   For a drive of amplitude A, 4u³ - 3u gives I_3 r³ at 3f0 and 3 I_3 r (r² - 1) at f0, with
   r = A / A_t. The f0 term is in phase with the drive and grows with the distance of Vos from the
   null, and the tripler's f0 suppression gamma of Section III (the ratio of its 3f0 to its f0
   output) is r² / (3 (r² - 1)) for this term alone. The Chebyshev term in I_5 is the 5f0 line
   that the transistors show and adds no f0 or 3f0 at r = 1. The feedthrough C_ft is the
   base-collector coupling that the neutralizing junctions leave, in quadrature with the drive, so
   no Vos removes it. u is bounded smoothly beyond twice A_t, where the transistors run out of tail
   current. C_C3 on each output stands for the collectors and the output pair's input.

Envelope detector and bias (addit_detector_va)
   EN is read through 0.5 (1 + tanh((v(EN) - VDD / 2) / 50 mV)), and ENB is its complement. The
   bias share b grows as tau_b db/dt = (b + s)(1 - b) while EN is high, because the mirrors and
   bias lines feed themselves, and decays as tau_b db/dt = -b while EN is low; IBIN, IBC and IBO
   carry b. The envelope is the mean of a smooth absolute value of the drive, 2 A / pi for a sine,
   through one pole tau_e, and Vos follows it,

   Vos = b · (Vos_0 + k_1 (A_e - A_0) + k_2 (A_e - A_0)²).

   VB1 sits 0.3 V under VDD and VB2 a further Vos under it. The rest of the macro's rail current,
   I_rest, is drawn by this module.

Output pair (addit_output_va)
   A tanh transconductor from C3 into the output tank,
   i(OUTP) - i(OUTN) = b · I_out · tanh(v(C3P, C3N) / V_out), with C_out to VSS on each side.

Fit
---

The model testbench (``[[bench]] model``, ``python3 -m measure.model_bench``) fits each corner from
that corner's block testbenches, run on the transistors with the core's extraction from signoff and
the detector's extraction from ``make layout``, and never from DC transfer curves. Its steps:

1. The core testbench runs the macro at 0 dBm with the detector's own Vos and with Vos 2 mV above
   it. Its run at the detector's own Vos is the macro in the tone testbench's surroundings, with
   the same balun, load, reference, enable, record and integration, so it is also the transistor
   tone against which the model is judged.
2. The detector testbench steps the drive from -5 to +5 dBm. It gives A, Vos and 3f0 at C3 at both
   levels and the time constant of Vos, from a straight line through the logarithm of the per-period Vos
   between half the step and 3 mV from its final value.
3. The bias testbench (benches/bias_block.sp) raises EN with no drive and records the rail
   current. The times to 50% and 90% of its first peak give tau_b and s.
4. The detector's curve passes through the three (A, Vos) points of steps 1 and 2. A_null is the
   core testbench's drive and Vos_fit its Vos.
5. The remaining parameters are turned until the model's own core and detector testbenches match
   the transistors' figures at the operating frequency. The core testbench runs on the model with
   a detector card whose Vos is the transistors' own, so that the model core is fitted where the
   transistors' core ran. The drive parameters are turned first, for at most six runs, because
   every other figure moves with A, and then the core and output parameters, for at most twelve.
   Each parameter moves its own figure by a secant step, and a stage stops when every figure is
   within its tolerance. I_3 and I_5 are turned as the currents that flow at the fitted drive and
   Vos (I_3 r³ and I_5 r⁵), so that a move of Vos_null or nu, which changes r there, leaves the 3f0
   and 5f0 lines in place. fit_residual prints the largest error over its tolerance, and the row
   model_fit holds it to 1.

.. list-table:: Parameters
   :header-rows: 1

   * - Parameter
     - Fitted to
     - Testbench
     - Tolerance
   * - I_in
     - A at D1, 0 dBm
     - core
     - 1%
   * - V_in
     - ratio of A at +5 dBm to A at -5 dBm
     - detector
     - 0.3%
   * - C_D1
     - phase of D1 against the input
     - core
     - 1 degree
   * - I_3
     - 3f0 at C3
     - core
     - 1%
   * - I_5
     - 5f0 at C3
     - core
     - 2%
   * - nu
     - change of f0 at C3 per mV of Vos, over 3f0 at C3
     - core
     - 2%
   * - mu
     - 3f0 at C3 at +5 dBm over 3f0 at C3 at -5 dBm
     - detector
     - 2%
   * - C_ft
     - f0 at C3 that no Vos removes
     - core
     - 3%
   * - Vos_null
     - Vos of the f0 null
     - core
     - 0.3 mV
   * - I_out
     - 3f0 at the output over 3f0 at C3
     - core
     - 1%
   * - V_out
     - gain of the output pair at f0 over its gain at 3f0
     - core
     - 1%
   * - Vos_0, k_1, k_2, A_0
     - (A, Vos) at -5, 0 and +5 dBm
     - core and detector
     - exact
   * - tau_e
     - Vos after the drive step
     - detector
     - line fit
   * - tau_b, s
     - 50% and 90% of the rail current's rise
     - bias
     - exact
   * - I_rest
     - rail power at 0 dBm
     - core
     - exact

C_C3 (71 fF) and C_out (80 fF) are not fitted: they put the model's 3f0 tanks at 39 GHz, where the
network tunes the drawn ones at tt. The 3f0 phases at C3 and at the output are therefore not held,
because the transistors' core and output pair add a delay that a capacitance would only mistune.

The fitted cards are written beside each run as addit_model_params.spice, with fit.json holding the
transistors' figures, the model's figures at the end of the fit and the residual.

The fitted values of the ``make check`` run on commit ecb59aa follow. The fit took 10, 11 and 17
model runs at tt, slow and fast and left residuals of 0.83, 0.72 and 0.67.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - I_in
     - 4.233
     - 3.975
     - 4.369
     - mA
   * - V_in
     - 128.5
     - 121.8
     - 138.2
     - mV
   * - C_D1
     - 144.8
     - 153.8
     - 137.9
     - fF
   * - I_3
     - 0.7789
     - 0.6839
     - 0.4902
     - mA
   * - I_5
     - 0.1718
     - 0.1606
     - 0.09548
     - mA
   * - nu
     - 1.327
     - 1.472
     - 1.47
     - 
   * - mu
     - 4.325
     - 5.496
     - 4.666
     - 
   * - C_ft
     - 0.8807
     - 0.8807
     - 0.6286
     - fF
   * - A_null
     - 0.7497
     - 0.7108
     - 0.6964
     - V
   * - Vos_null
     - 228.2
     - 217
     - 215.2
     - mV
   * - Vos_fit
     - 215.5
     - 209.4
     - 190
     - mV
   * - A_0
     - 0.7497
     - 0.7108
     - 0.6964
     - V
   * - Vos_0
     - 215.5
     - 209.4
     - 190
     - mV
   * - k_1
     - 325.1
     - 356.4
     - 297.5
     - mV/V
   * - k_2
     - -196
     - -291.4
     - -94.63
     - mV/V²
   * - tau_e
     - 1.614
     - 2.066
     - 1.348
     - ns
   * - tau_b
     - 0.9318
     - 1.101
     - 0.8134
     - ns
   * - s
     - 0.002536
     - 0.002907
     - 0.002877
     - 
   * - I_rest
     - 0.9558
     - -0.4787
     - 2.445
     - mA
   * - G_out
     - 31.66
     - 31.58
     - 34.69
     - mS
   * - I_out
     - 110.9
     - 56.71
     - 25.1
     - mA

Comparison
----------

With the fitted cards the model macro runs in the tone testbench at 0 dBm and 12.5 GHz, and at -5,
-2.5, +2.5 and +5 dBm. The testbench prints the HRR to f0 of the model and of the transistors and
their difference (hrr_f0_error_db, the specification's model_agreement row), the model's worst HRR
over the input range (hrr_range_db, a stretch row at tt), and the worst-spur HRR and the 3f0 output
of both with their differences, which the project's rows model_hrr_agreement (3 dB) and
model_p3f0_agreement (1 dB) hold so that the datasheet's model curves can be trusted. Every figure
is read from the last 16 periods of a 20 ns record, and its change over the last 4 ns, the larger of
the model's and the transistors', is held by model_settled (HRR to f0, 1 dB), model_hrr_settled and
model_p3f0_settled (0.3 dB), and model_range_settled (0.3 dB, the model from -5 to +5 dBm).

.. list-table:: Model against transistors at 0 dBm and 12.5 GHz (make check on commit ecb59aa)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - HRR to f0, model (dB)
     - 37.86
     - 41.44
     - 32.38
   * - HRR to f0, transistors (dB)
     - 38.10
     - 41.42
     - 32.92
   * - Worst-spur HRR, model (dB)
     - 36.94
     - 35.30
     - 32.38
   * - Worst-spur HRR, transistors (dB)
     - 37.31
     - 35.39
     - 32.92
   * - P3f0, model (dBm)
     - -3.06
     - -5.42
     - -1.96
   * - P3f0, transistors (dBm)
     - -3.12
     - -5.52
     - -2.22
   * - Worst HRR of the model, -5 to +5 dBm (dB)
     - 30.18
     - 29.09
     - 28.71

The model's worst HRR over the input range falls at -5 dBm at every corner, where f0 limits it,
so the stretch row of 35 dB is missed; the transistors give 28.7, 28.0 and 25.5 dB there. The
model testbench took 7.3, 7.2 and 8.5 minutes at tt, slow and fast in that run, one ngspice run at
a time.

Limits
------

The fit holds drives from -5 to +5 dBm at 12.5 GHz. Across the band the model's drive at D1
follows the transistors' within 0.03 V, but its P3f0 parts from theirs by up to 5.5 dB at
11.7 GHz and 3.8 dB at 13.3 GHz, following its 3f0 at C3 (up to 5.0 and 3.9 dB), in the transistor
and model runs of make model-sweep on commit ecb59aa (Model sweeps). The
capacitance at C3 is not fitted, and the transistors' interstage tank peaks below 37.5 GHz while
the model's sits at 39 GHz; the current scale (Vos / Vos_fit)^mu also turns the few mV by which the
model's Vos differs off the fitted drive into several dB of 3f0. Model curves away from 12.5 GHz
and outside -5 to +5 dBm are read with that in mind.
