Model agreement at slow and fast
================================

The specification's row model_agreement holds the model's HRR to f0 at 0 dBm within 3 dB of the
transistors' at every corner, and the project's row model_fit holds the fit's residual to 1. Both
were met on the earlier design (0.54 dB at most, the ``make check`` run on commit 5af8d9f). With
the core's neutralizers cut from Nx=4 to Nx=3 (Design review, case 43), the output block's
resistor tail and every block drawn, the output stage of the fit no longer converges, because the
f0 at the load is no longer a gain on the f0 at C3 (doc/model.rst). Each attempt below is a
``signoff sim`` run of the model testbench on a copy of commit 4fbd96e with the change named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Attempt
     - Change
     - Result
     - Why it fell short
   * - 1
     - C_out from 80 to 97 fF and to 105 fF, for the 19 fF that the drawn output block adds to
       each output, with C_C3 at 71 fF.
     - At tt the agreement is 3.65 and 3.40 dB against 3.76 dB with 80 fF; the fit's residual
       stays at 24 and 22.
     - The output pair's ratio of f0 to 3f0 gain stays between -8.8 and -11.2 dB whatever its
       three parameters, against the transistors' -15.0 dB at tt.
   * - 2
     - C_C3 of 60, 64 and 67 fF with C_out of 97 fF, which turns the model's 3f0 phase at C3 and
       with it the phase of the output pair's mixing.
     - At tt the fit converges with 60 and 64 fF (residuals 0.71 and 0.58, agreement 0.37 and
       0.58 dB) and not with 67 fF (residual 8.0).
     - Met at tt only, see attempt 3.
   * - 3
     - The same at slow and fast, with C_C3 of 60 and 64 fF.
     - With 60 fF the agreement is 5.06 dB at slow and 4.37 dB at fast (residuals 26.3 and 7.5),
       with 64 fF 7.46 and 3.04 dB (residuals 41 and 9.6).
     - The transistors' ratio of f0 at the load to f0 at C3 is -21.3 dB at slow and +1.1 dB at
       fast against -13.0 dB at tt, so no fixed C_C3 puts the model's mixing at the right phase
       at every corner. The model's output pair must carry the mixing of the other lines into f0
       with its own phase, which belongs with the model's band work.

C_C3 is left at 60 fF, the value with the smaller miss at slow and fast, and both rows stand in
signoff/pending with the figures of the last ``signoff run``.

Change of design
----------------

After the three attempts the records were read again, line by line at C3, at the output pair's
bases and at the load (hand runs of the core testbench recording C3 and the bases, on the
transistors and on the model fitted on commit 4ebcd0f). The model's 3f0 at C3 sat 107 to 121
degrees from the transistors' against the cube of the drive, its f0 at C3 in nearly the opposite
direction to theirs, and its 5f0 within 6 degrees. The model's 3f0 current had the opposite sign
to the transistors', and its C3 tank was tuned high; its output pair's bases were an internal pole
with the network's 2f0 trap left hanging, so its base drive fell with frequency where the
transistors' is lowest at f0 (the trap is capacitive there). Each attempt below is a hand run of
the fit (measure.model_bench's fit and a model tone run at 0 dBm) at the three corners, on the
transistor runs of the model testbench of ``make model-sweep`` on commit 4ebcd0f with a core
testbench run that records C3 and the bases on the working tree of commit 1df372e.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Attempt
     - Change
     - Result
     - Why it fell short
   * - 4
     - The 3f0 term's sign turned, and C_C3 fitted to the phase of 3f0 at C3 against the cube of
       the drive (C_C3 moved to 85 fF at tt).
     - HRR to f0 within 2.0, 3.4 and 2.6 dB at tt, slow and fast; residuals 0.97, 33 and 6.1.
     - The output pair's stage could not reach the transistors' f0 gain at slow (-15.4 dB against
       -21.3 dB).
   * - 5
     - The pair's bases made the block's BP and BN, driven through the schematic's 123 fF coupling
       capacitors, so that the 2f0 trap acts on them; the base capacitance fitted to 3f0 at the
       bases over 3f0 at C3, C_out to the pair's 5f0 gain, the capacitance at C3 turned as the
       whole that C3 sees, and stages b and c run twice.
     - Residuals 0.93, 6.6 and 0.43; HRR to f0 within 0.5, 0.7 and 1.4 dB, P3f0 within 0.06,
       0.46 and 0.02 dB.
     - At slow the pair's stage stopped at -19.7 dB of f0 gain against -21.3 dB: the model's f0
       at C3 still lay 40 to 120 degrees from the transistors', so its direct f0 and its mixing
       did not cancel as the transistors' do.
   * - 6
     - The f0 that Vos moves turned by a fitted angle theta (its direction against the drive,
       which the core testbench now prints: -131 to -133 degrees at every corner), with the
       feedthrough held a quarter turn from it on the transistors' side.
     - Residuals 0.91, 0.46 and 0.85; HRR to f0 within 0.41, 1.19 and 1.39 dB; worst-spur HRR
       within 0.02, 0.18 and 0.45 dB; P3f0 within 0.04, 0.01 and 0.01 dB.
     - Met at every corner in the hand runs; the signoff runs are in doc/model.rst and the README.
   * - 7
     - After the drive at D1 was raised for slow transistors hot (commit a57471a), the pair's
       stages given sixteen and twelve runs.
     - Residual 2.77 at tt (``signoff sim`` of the model testbench on the working tree of commit
       1f73744 before the lag; 3.05 in ``make check`` on commit a57471a); HRR to f0 within 0.63 dB.
     - The pair's 5f0 gain over its f0 gain stayed 0.9 dB high, because C_out and V_out move it
       and the pair's f0 over 3f0 gain the same way.
   * - 8
     - A first-order lag T_pair on the pair's steering, fitted to its 5f0 gain, with C_out held
       at 97 fF.
     - Residuals 0.83, 0.88 and 0.79; HRR to f0 within 0.41, 0.36 and 0.96 dB (``make check`` in
       .ci/run on commit 194f6e0).
     - Met at every corner.
