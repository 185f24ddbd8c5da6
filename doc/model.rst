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
   Each input leg is the schematic's 50 ohm to VSS, split so that the pair sees 0.75 of the leg
   voltage. The pair is a tanh transconductor into D1,

   i(D1P) - i(D1N) = b · I_in · tanh(0.75 (v(INP) - v(INN)) / V_in),

   where b is the share of full bias that the bias line IBIN carries (0 to 1 V). C_D1 to VSS on each
   side stands for the collectors and every input that loads D1, and R_D1 across D1 for the core's
   input resistance, which sets the f0 tank's width (1 Gohm, no load, unless the band fit sets it).

Tripler core (addit_core_va)
   The core follows Eq. 7 of Pirbazari and Mazzanti, "E-band Frequency Sextupler with >35dB
   Harmonics Rejection over 20GHz Bandwidth in 55nm BiCMOS" (Section IV), with the amplitude A of
   that equation replaced by the amplitude A_t for which the bias is tuned. Eq. 8 of the same
   section makes Vos proportional to A; the model allows a power law fitted to the core's own slope,

   A_t = A_null · (Vos / Vos_null)^nu,   u = v(D1P, D1N) / A_t,   q = -(du/dt) / omega_0,

   i(C3P) - i(C3N) = b · [-s_3 I_3 (4u³ - 3u + T) + s_5 I_5 (16u⁵ - 20u³ + 5u)] + i_ft,

   T = 3 (r² - 1) ((k cos theta - 1) u + k sin theta q),   s_3 = (Vos / Vos_fit)^mu,
   s_5 = (Vos / Vos_fit)^mu_5,

   where omega_0 is 2 pi 12.5 GHz and r² = 2 <v(D1P, D1N)²> / A_t², the drive's power averaged over
   1 ns. The factors s_3 and s_5 carry what Eq. 7 leaves out: a smaller drive steers less of the tail
   current, so the transistors' 3f0 and 5f0 at C3 grow with A even with the bias tuned. They follow
   Vos, which tracks A, and are one at Vos_fit, the detector's Vos at the fitted drive. The 3f0 term
   is negative because the transistors' 3f0 at C3 is in antiphase with a positive I_3 (the core
   testbench reads it 8 to 25 degrees from the cube of the drive, and the model with a positive I_3
   read it 129 to 132 degrees away).

   For a drive of amplitude A, 4u³ - 3u gives I_3 r³ at 3f0 and 3 I_3 (r² - 1) u at f0, with
   r = A / A_t. That f0 grows with the distance of Vos from the null, and the tripler's f0
   suppression gamma of Section III (the ratio of its 3f0 to its f0 output) is r² / (3 (r² - 1)) for
   it alone. T turns that f0 by theta and scales it by k (1 unless the band fit sets it), because
   the transistors' f0 that Vos moves is neither in phase with the drive nor tied to their 3f0: the
   core testbench reads its direction 131 to 133 degrees from the drive at every corner. The
   Chebyshev term in I_5 is the 5f0 line and adds no f0 or 3f0 at r = 1. The feedthrough

   i_ft = C_ft omega_0 (sin phi · v(D1P, D1N) + cos phi · (d v(D1P, D1N)/dt) / omega_0)

   is the base-collector coupling that the neutralizing junctions leave, a capacitance at phi = 0,
   so no Vos removes it; it is held a quarter turn from the f0 that Vos moves, on the side where
   the transistors' f0 floor lies (phi = theta plus 0 or pi). u and q are bounded smoothly beyond twice A_t,
   where the transistors run out of tail current, and r² beyond four, so that a drive with the bias
   still off stays finite. The quadrature q is a node of the module (1 ohm carrying the drive's
   derivative over omega_0), so that no time derivative sits inside a nonlinear term. C_C3 on each output stands for the core's
   collectors.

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
   The pair's bases are the block's BP and BN, driven from C3 through the schematic's coupling
   capacitors (C_c, 123 fF, the 9 um square MIM) and loaded by C_B to VSS and the 430 ohm bias leg,
   so the network's 2f0 trap across BP and BN acts on them as it does on the transistors. The pair
   steers its current into the output tank,

   i(OUTP) - i(OUTN) = b · I_out · s,   T_pair · ds/dt + s = tanh(v(BP, BN) / V_out),

   where the lag T_pair stands for the pair's transit time, which takes its 5f0 down against its
   f0. A DC current of 9.5 mA is split between the sides, and C_out of 97 fF, held rather than
   fitted, loads each side to VSS. The 3f0 swing
   at the bases drives the pair well into limiting, so its gain pulses at 6f0 and mixes the 5f0
   line into f0 and the f0 line into 5f0; the f0 at the load is mostly that mixing, because the f0
   left at C3 is 44 to 49 dB under 3f0.

Fit
---

The model testbench (``[[bench]] model``, ``python3 -m measure.model_bench``) fits each corner from
that corner's block testbenches, run on the transistors with the extractions of the four drawn
blocks, and never from DC transfer curves. Its steps:

1. The core testbench runs the macro at 0 dBm with the detector's own Vos and with Vos 2 mV above
   it. Its run at the detector's own Vos is the macro in the tone testbench's surroundings, with
   the same balun, load, reference, enable, record and integration, so it is also the transistor
   tone against which the model is judged. It also records C3 and the bases, and prints the
   directions of the f0 that Vos moves and of the f0 that no Vos removes.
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
   transistors' core ran. The fit runs in stages, each of which stops when every figure is within
   its tolerance or its runs are spent:

   a. The drive (I_in, V_in, C_D1), for at most eight runs, because every other figure moves
      with A. The phase of D1 is read within half a turn of the transistors' value, because at
      slow it lies within 2 degrees of -180.
   b. The core (I_3, I_5, mu, nu, theta, C_ft, Vos_null), the whole capacitance at C3 and the
      pair's base capacitance C_B, for at most fourteen runs. I_3 and I_5 are turned as the
      currents that flow at the fitted drive and Vos (I_3 r³ and I_5 r⁵), so that a move of
      Vos_null or nu, which changes r there, leaves the 3f0 and 5f0 lines in place. The
      capacitance at C3 is turned as the whole that C3 sees, C_C3 and the bases through the
      coupling capacitors in series, so that a move of C_B leaves C3 tuned.
   c. The output pair (I_out, V_out, T_pair), for at most sixteen runs of the core testbench
      alone.
   d. Stages b and c again, for at most six and twelve runs, to take up what each moved of the
      other's figures.

   In stages a and b each parameter moves its own figure by a secant step. In stage c every
   figure follows all three parameters, so the first run is followed by one run with each
   parameter moved by half its largest step, and the Jacobian taken from them is solved for all
   three together (Newton steps, with Broyden's update after each run). fit_residual prints the
   largest error over its tolerance of every figure, read from one more run of the core and
   detector testbenches with the final parameters, and the row model_fit holds it to 1.

.. list-table:: Parameters of the centre fit (make check)
   :header-rows: 1

   * - Parameter
     - Fitted to
     - Testbench
     - Tolerance
   * - I_in
     - A at D1, 0 dBm
     - core
     - 0.2%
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
   * - theta
     - direction of the f0 at C3 that Vos moves, against the drive
     - core
     - 2 degrees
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
   * - C_C3 (with C_B)
     - phase of 3f0 at C3 against the cube of the drive
     - core
     - 2 degrees
   * - C_B
     - 3f0 at the bases over 3f0 at C3
     - core
     - 0.5%
   * - I_out
     - 3f0 at the output over 3f0 at C3
     - core
     - 1%
   * - V_out
     - gain of the output pair at f0 over its gain at 3f0
     - core
     - 2%
   * - T_pair
     - gain of the output pair at 5f0 over its gain at f0
     - core
     - 0.3 dB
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

A is held to 0.2% because the detector's line turns 1% of A into about 2.5 mV of Vos, which moves
f0 at the load by 1 to 2 dB this close to the null. The gains of the output pair are the ratios of
the lines at the load to the lines at C3 in the core testbench's run at the detector's own Vos, at
f0, 3f0 and 5f0. R_D1, k and mu_5 keep their neutral values in this fit.

Band and drive fit (make model-sweep)
-------------------------------------

``make model-sweep`` fits the model again at each corner (measure.model_bench with the core
testbench's runs at the band's edges), from the model testbench's own transistor runs and four more
runs of the core testbench on the transistors: at 11.7 and 13.3 GHz at 0 dBm (lo and hi) and at -5
and +5 dBm at 12.5 GHz (weak and strong). The model's core testbench runs at the same four points
with its Vos held at the transistors' Vos of each. It starts from the centre fit's parameters, drops
one of its figures (the phase of D1) and adds four; two parameters follow another figure than in
the centre fit and three are new:

.. list-table:: Parameters that the band and drive fit turns differently
   :header-rows: 1

   * - Parameter
     - Fitted to
     - Tolerance
   * - C_D1
     - A at hi over A at lo, in place of the phase of D1
     - 0.3%
   * - R_D1
     - the geometric mean of A at lo and hi over A at 12.5 GHz
     - 0.3%
   * - nu
     - the f0 null's Vos at strong over that at weak, in place of the f0 slope
     - 0.2%
   * - k
     - change of f0 at C3 per mV of Vos, over 3f0 at C3 (the centre fit's figure of nu)
     - 2%
   * - mu_5
     - 5f0 at C3 at strong over 5f0 at C3 at weak
     - 3%

The drive's four figures each follow all four of its parameters, so that stage takes Newton steps
on a probed Jacobian, as the output pair's stage does. The 3f0 at C3 and the output pair's 3f0
gain at lo and hi, and the pair's 3f0 gain at weak over its gain at strong, are printed in fit.json
but not fitted: the tanks' inductors and traps are the network's, the model's capacitance at C3
is set by the 3f0 phase and the pair's lag by its 5f0 gain at 12.5 GHz, and the pair's
tanh compresses as the fit at 0 dBm leaves it. Knobs for the output tank's band and the pair's
compression were tried in hand runs and left out, because the pair's stage then stopped at
residuals of 6 to 34 at tt and fast.

The held-out points (12.1 and 12.9 GHz, -10 and +8 dBm) are read by no fit; doc/model-sweep.rst
compares the model with the transistors at every fitted and held-out point.

The fitted cards are written beside each run as addit_model_params.spice, with fit.json holding the
transistors' figures, the model's figures at the end of the fit and the residual.

The fitted values of the model testbench in the ``make check`` run of ``.ci/run`` on a clean clone
of commit 194f6e0 follow. The fit took 16, 20 and 20 model runs at tt, slow and fast and left
residuals of 0.83, 0.88 and 0.79. R_D1, k and mu_5 keep their neutral values (1 Gohm, 1 and mu),
and C_out is held at 97 fF.
The band and drive fit's cards are written by make model-sweep beside its runs
(build/model-sweep/refit/CORNER/addit_model_params.spice).

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Unit
   * - I_in
     - 6.802
     - 6.658
     - 7.019
     - mA
   * - V_in
     - 159.4
     - 155.3
     - 169.9
     - mV
   * - C_D1
     - 141.6
     - 149.6
     - 132.8
     - fF
   * - I_3
     - 2.833
     - 2.803
     - 2.467
     - mA
   * - I_5
     - 0.4776
     - 0.4954
     - 0.4008
     - mA
   * - nu
     - 1.293
     - 1.268
     - 1.394
     -
   * - theta
     - 2.1
     - 2.8
     - 1.3
     - degree
   * - mu
     - 1.514
     - 1.28
     - 1.612
     -
   * - C_ft
     - 0.298
     - 0.425
     - 0.316
     - fF
   * - Vos_null
     - 330.6
     - 342.8
     - 294.6
     - mV
   * - C_C3
     - 70.5
     - 75.2
     - 65.9
     - fF
   * - C_B
     - 48.5
     - 46.3
     - 51.2
     - fF
   * - I_out
     - 13.42
     - 10.43
     - 13.09
     - mA
   * - V_out
     - 204
     - 197.6
     - 167.5
     - mV
   * - T_pair
     - 2
     - 0.135
     - 1.66
     - ps
   * - A_null
     - 1.146
     - 1.183
     - 1.025
     - V
   * - Vos_fit
     - 331
     - 345.3
     - 290.8
     - mV
   * - A_0
     - 1.146
     - 1.183
     - 1.025
     - V
   * - Vos_0
     - 331
     - 345.3
     - 290.8
     - mV
   * - k_1
     - 254.9
     - 267.2
     - 243.5
     - mV/V
   * - k_2
     - -87.69
     - -100.8
     - -67.49
     - mV/V²
   * - tau_e
     - 1.01
     - 1.27
     - 0.689
     - ns
   * - tau_b
     - 0.937
     - 0.765
     - 0.757
     - ns
   * - s
     - 0.00328
     - 0.00033
     - 0.00133
     -
   * - I_rest
     - 2.114
     - 0.3091
     - 3.273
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

.. list-table:: Model against transistors at 0 dBm and 12.5 GHz (make check in .ci/run, commit 194f6e0)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - HRR to f0, model (dB)
     - 47.97
     - 53.02
     - 45.23
   * - HRR to f0, transistors (dB)
     - 48.38
     - 52.66
     - 46.18
   * - Worst-spur HRR, model (dB)
     - 42.20
     - 40.31
     - 41.21
   * - Worst-spur HRR, transistors (dB)
     - 42.52
     - 40.21
     - 41.64
   * - P3f0, model (dBm)
     - -0.57
     - -2.13
     - -0.11
   * - P3f0, transistors (dBm)
     - -0.62
     - -2.12
     - -0.05
   * - Worst HRR of the model, -5 to +5 dBm (dB)
     - 38.97
     - 36.02
     - 37.30

The worst spur is 5f0 for the model and for the transistors at every corner. The model's worst HRR
over -5 to +5 dBm falls at -5 dBm at every corner (38.97, 36.02 and 37.30 dB), where its f0
grows; the stretch row model_hrr_range judges tt alone. The transistors' own figures over the drive
and band are in doc/model-sweep.rst beside the band and drive fit.

Limits
------

The centre fit holds drives from -5 to +5 dBm at 12.5 GHz, and the output pair is fitted at 0 dBm
alone, so its compression over the drive and its output tank across the band are the tanh's and
the fitted capacitance's own. The band and drive fit of make model-sweep holds A at D1, the f0
null's track and the 5f0 current's rise at the band's edges and the drive's ends, and leaves the
output pair as the centre fit does (Band and drive fit above). doc/model-sweep.rst gives the model
against the transistors at the fitted and held-out points with every miss; model curves outside
11.7 to 13.3 GHz and -10 to +8 dBm are extrapolations.
