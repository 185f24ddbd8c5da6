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
